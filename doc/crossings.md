# Crossings of the ranges

We ran each block's shortest bench once, outside CI, at the crossings that the
specification's ranges allow, with the passives at the opposite extreme of the
transistors. The corners are those of `benches/crossings/crossings.toml`.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.8 V | 105 C | low |
| fast_cold | ff | 1.8 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 105 C | high |
| slow_cold_high | ss | 1.98 V | -20 C | low |

The blocks were run by `make crossings` on commit f98d290 (schematics, the
sequencer with its set-reset latch, and the trough bench on the latch's edge
order), 23 December 2026 from 14:18 to 14:21, and the drawn core's write loop
on its extracted netlist in the same run, all without mismatch. The tables below are the ones that `signoff sim` wrote.

## Blocks of the filter

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the node memory's write loop, cascode and switch included (transistors) | at least 45 | 62.974 | deg | fast_cold | 62.974 | 71.443 | met on the schematic |
| Delay from a write-switch edge to the swap and modulator edges that follow it (transistors) | at least 1 | 22.08 | ns | fast_cold | 22.08 | 22.16 | met on the schematic |
| Time from a swap phase's fall to the other swap phase's rise, at half supply, gate and complement (transistors) | at least 100 | 540 | ps | fast_cold | 540 | 830 | met on the schematic |
| Time from a modulator phase's rise to the other's fall, at half supply (transistors) | at least 100 | 740 | ps | fast_cold | 740 | 1330 | met on the schematic |
| Write settling residue at 400 ns of nodes 1 and 2, memory at 0.3 and 1.7 of bias (transistors) | at most 0.3 | 0.019103 | % | fast_hot_low | 0.0053837 | 0.019103 | met on the schematic |
| Largest systematic element ratio error against its unit, nodes 1 and 3 (transistors) | at most 0.5 | 0.095914 | % | fast_cold | 0.046313 | 0.095914 | met on the schematic |
| Largest systematic element ratio error against its unit, node 2 (transistors) | at most 0.5 | 0.11135 | % | fast_cold | 0.050119 | 0.11135 | met on the schematic |

## Drawn core (extracted)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write-loop phase margin of node 2's memory with the drawn core extracted, every corner (layout) | at least 45 | 65.152 | degrees | fast_cold | 65.152 | 66.849 | met |

## Modulator gains

The modulator benches print gains that no row holds; the design's flat losses
are part of them.

| Corner | Input gain (nominal 0.2) | Output gain (nominal -22) |
|---|---|---|
| slow_hot | 0.202489 | -21.5952 |
| fast_cold | 0.195816 | -21.2856 |
| fast_hot_low | 0.19573 | -21.4543 |
| slow_cold_high | 0.195895 | -21.3784 |

## Findings

- Every row holds at every crossing. The edge order, which missed its row at
  slow_cold_high with the four-gate delay chain of the earlier sequencer
  (0.82 ns against 1 ns, run of commit e2c3f78), now follows the 20 ns gap
  between the phases at every crossing.
- An earlier run of the same benches, with the input switch quad at three
  times its width, read input gains 19 to 22 % low at fast_cold and
  slow_cold_high, which sent the quad back to minimum width (design notes).
