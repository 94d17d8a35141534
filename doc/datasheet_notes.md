## Test conditions

| Item | Value |
|---|---|
| Source | current into `iin`, in parallel with 2 MOhm and 0.5 pF to `vss` |
| Load | self-cascode NMOS mirror of kit devices holding `iout` near 0.9 V |
| Clock | 1 MHz, 480 ns phases with 20 ns gaps, from kit inverters into the synthesised sequencer |
| Reference | 1 uA into `iref`, 1 pF of source capacitance |
| Enable | `en` rises 1 us into every run |

## Definitions

- Gains are `iout` over the source current, by coherent Fourier integration of
  the transient (`tools/spectrum.py`): a 200 us record on a 5 kHz bin for the
  passband and the stopband, 100 us on a 10 kHz bin for THD and 40 us on a
  25 kHz bin for the function rows.
- The DC gain comes from two DC input levels, -0.3 uA and +0.3 uA, each
  averaged over whole clock periods, joined by a raised cosine from 66 to
  81 us. The second level carries the tones, which average to nothing over the
  record.
- Passband ripple is the largest minus the smallest gain over DC and ten tones
  from 5 to 50 kHz. Stopband attenuation is the DC gain over the largest gain of
  seven tones from 100 to 450 kHz, one of them at 160 kHz, where the stopband
  is highest.
- THD uses a 10 kHz tone at 1 uA peak and harmonics 2 to 9. The spectrum plot
  takes the same record on every 10 kHz bin up to 500 kHz.
- Wake-up is from the enable edge until the output's period averages stay within
  10 nA of the mean of the last 20 us and `ready` is high. The output at zero
  input is read from the same wave, over its last 20 us.
- The held-sample error is the signal part of a memory's held current over its
  written current, minus one, from two DC levels in the `node_hold` bench: each
  node cell alone on the synthesised sequencer's edges with its neighbours as
  stand-ins, at `reltol=1e-5`, read as 30 ns window averages over three
  periods. The settling residue comes from the same runs, on the node net and
  the memories. The whole filter's `hold` bench is its cross-check, held to
  the 1.5 % band of its own solver spread.
- The element-ratio rows come from arrays of 16 independent copies of every
  element: the mean rows without mismatch, the spread rows with two fixed-seed
  mismatch samples at every corner.
- The response, wake-up and supply decks run ngspice with gear integration at
  `trtol=3`, with a breakpoint guard through the sequencer flops' switching;
  the whole filter's hold bench runs at `trtol=1`, and the node hold bench at
  `trtol=3` with the same guard and `reltol=1e-5`. Against runs at `reltol=1e-4`, the 25 kHz
  gain reads 0.031 dB high at tt and THD 4.1 dB worse at slow_cold, so the
  THD figures are pessimistic (design notes, Cost).
