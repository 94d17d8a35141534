## Conditions

| Item | Value |
|---|---|
| Corners | tt 1.8 V 27 C; slow_cold ss 1.62 V -20 C, high R and C; fast_hot ff 1.98 V 105 C, low R and C |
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
- THD uses a 10 kHz tone at 1 uA peak and harmonics 2 to 9.
- Wake-up is from the enable edge until the output's period averages stay within
  10 nA of the mean of the last 20 us and `ready` is high.
- The held-sample error is the signal part of a memory's held current over its
  written current, minus one, from two DC levels in the `hold` bench, which runs
  on the synthesised sequencer's edges.
- The element-ratio rows come from arrays of 16 independent copies of every
  element: the mean rows without mismatch, the spread rows with two fixed-seed
  mismatch samples at every corner.
- The response, wake-up and supply decks run ngspice with gear integration at
  `trtol=3`, with a breakpoint guard through the sequencer flops' switching;
  the hold bench runs at `trtol=1`. Against runs at `reltol=1e-4`, the 25 kHz
  gain reads 0.031 dB high at tt and THD 4.1 dB worse at slow_cold, so the
  THD figures are pessimistic (design notes, CPU time).

## Not yet measured

Noise has no estimate yet; it will come from a `.noise` run and be reported as
an estimate, because ngspice has no periodic noise analysis. The z-domain model
rows and the logic's own rows are pending, as `signoff/pending` lists. The drawn
core's own row is in its configuration's run (`signoff/node_mid_core.toml`).
