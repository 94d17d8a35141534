noise estimate of the filter frozen in its first phase
* No .options klu: KLU breaks .noise.

* SUPPLIES AND REFERENCE
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}
iref_source vdd_ref iref 1u
cref_source iref vss 1p

* FROZEN PHASE LINES
* ph1 as the sequencer drives it mid-phase: write and track-and-hold switches of
* memory A closed, swap gates, inverter roles and modulators in their first state
vw1 w1 vdd 0
vw1b w1b vss 0
vw2 w2 vss 0
vw2b w2b vdd 0
vp1 p1 vdd 0
vp1b p1b vss 0
vp2 p2 vss 0
vp2b p2b vdd 0
vma ma vdd 0
vmb mb vss 0
vbias_en bias_en vdd 0
vbias_enb bias_enb vss 0

* FILTER
* the block lines of spice/truswap.sp without the sequencer; a test keeps them equal
.include $ROOT/spice/node_mid.sp
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree
xin vdd vss iin n1 ma mb pb pc input_modulator
xn1 vdd vss n1 y1 g1a g1b t1a t1b n2 t2a t2b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ vss vss vss vss vss vss vss vss vss vss node_end dummy_width=4.61
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ vss vss vss vss vss vss vss vss node_mid
xn3 vdd vss n3 y3 g3a g3b t3a t3b n2 t2a t2b g1a g1b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ vss vss vss vss vss vss vss vss vss vss node_end dummy_width=4.82
xout vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator

* HELD NETS
* With the clock stopped the held memory gates and track-and-hold nets float, and
* leakage pulls them hundreds of millivolts from their values. An inductor ties each
* to its written net: a short at the operating point, open and noiseless at every
* analysed frequency.
lhold_g1 g1b g1a 1e12
lhold_g2 g2b g2a 1e12
lhold_g3 g3b g3a 1e12
lhold_t1 t1b t1a 1e12
lhold_t2 t2b t2a 1e12
lhold_t3 t3b t3a 1e12

* SOURCE, LOAD AND PROBES
isig vss iin dc 0 ac 1
.include $ROOT/benches/include/source.sp
vmeas iout iout_load 0
.include $ROOT/benches/include/load.sp
* iout as a voltage across 1 Ohm, and a test current into each node net
hout noise_out 0 vmeas 1
inode1 vss n1 dc 0 ac 1
inode2 vss n2 dc 0 ac 1
inode3 vss n3 dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* iout must sit near its quiescent current, as in the running filter
op
let iout_ua = i(vmeas)*1e6
echo "iout_ua = $&iout_ua"

* OUTPUT
* Band totals start at 0.5 Hz, so that 50 kHz is a point of the grid. Each noise
* run leaves its totals as the current plot and its densities in the one before.
* The summary point count of 1 keeps every device's total, which the record reads.
noise v(noise_out) isig dec 20 0.5 50k 1
let total = onoise_total
echo "output_total = $&total"
set filetype=ascii
write output_totals.raw
noise v(noise_out) isig lin 2 1k 10k
setplot previous
let density = onoise_spectrum
let low = density[0]
echo "output_1k = $&low"
let high = density[1]
echo "output_10k = $&high"

* NODES
* Each node's noise as a current at its net, referred to a test current injected
* there. The gate noise of the writing memory above the band, which the phase's end
* holds, comes with the node's transconductance, which is the current over the gate
* voltage at 1 kHz.
noise v(g1a) inode1 dec 20 0.5 50k
let total = inoise_total
echo "node1_total = $&total"
noise v(g1a) inode1 lin 2 1k 10k
setplot previous
let density = inoise_spectrum
let low = density[0]
echo "node1_1k = $&low"
let high = density[1]
echo "node1_10k = $&high"
let transconductance = inoise_spectrum[0]/onoise_spectrum[0]
echo "node1_gm = $&transconductance"
noise v(g1a) inode1 dec 10 50k 1g
let wide = onoise_total
echo "node1_gate_wide = $&wide"
* the input reaches node 1 through the input modulator's gain, so the same gate
* noise referred to iin gives that gain
noise v(g1a) isig lin 2 1k 10k
setplot previous
let density = inoise_spectrum
let low = density[0]
echo "node1_input_1k = $&low"

noise v(g2a) inode2 dec 20 0.5 50k
let total = inoise_total
echo "node2_total = $&total"
noise v(g2a) inode2 lin 2 1k 10k
setplot previous
let density = inoise_spectrum
let low = density[0]
echo "node2_1k = $&low"
let high = density[1]
echo "node2_10k = $&high"
let transconductance = inoise_spectrum[0]/onoise_spectrum[0]
echo "node2_gm = $&transconductance"
noise v(g2a) inode2 dec 10 50k 1g
let wide = onoise_total
echo "node2_gate_wide = $&wide"

noise v(g3a) inode3 dec 20 0.5 50k
let total = inoise_total
echo "node3_total = $&total"
noise v(g3a) inode3 lin 2 1k 10k
setplot previous
let density = inoise_spectrum
let low = density[0]
echo "node3_1k = $&low"
let high = density[1]
echo "node3_10k = $&high"
let transconductance = inoise_spectrum[0]/onoise_spectrum[0]
echo "node3_gm = $&transconductance"
noise v(g3a) inode3 dec 10 50k 1g
let wide = onoise_total
echo "node3_gate_wide = $&wide"
.endc
.end
