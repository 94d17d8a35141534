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

The blocks were run by `make crossings` on commit e2c3f78 (schematics, the
sequencer with four delay gates), 23 December 2026 from 07:18 to 07:28, and
the drawn core's write loop on its extracted netlist on commit 1ac0a31 at
07:29, all without mismatch. The tables below are the ones that `signoff sim`
wrote.

## Blocks of the filter

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the node memory's write loop, cascode and switch included (transistors) | at least 45 | 62.947 | deg | fast_cold | 62.947 | 71.435 | met on the schematic |
| Delay from a write-switch edge to the swap and modulator edges that follow it (transistors) | at least 1 | 0.82 | ns | slow_cold_high | 0.82 | 1.55 | missed on the schematic |
| Time from a late phase's fall to the next early phase's rise (transistors) | at least 10 | 19.83 | ns | fast_hot_low | 19.83 | 20.29 | met on the schematic |
| Write settling residue at 400 ns of nodes 1 and 2, memory at 0.3 and 1.7 of bias (transistors) | at most 0.3 | 0.018355 | % | slow_hot | 0.0062421 | 0.018355 | met on the schematic |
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
| slow_hot | 0.197049 | -20.9708 |
| fast_cold | 0.198031 | -20.6495 |
| fast_hot_low | 0.197871 | -20.8396 |
| slow_cold_high | 0.196943 | -20.7796 |

## Findings

- The edge order misses its own row at slow_cold_high: the late edges follow
  the write edges by 0.82 ns against the 1 ns of `edge_order`, because the
  delay gates speed up at 1.98 V more than the drivers do. The four-gate chain
  was chosen for its simulation cost. It is listed in `signoff/pending` until
  the chain is lengthened or the row is shown needless by the hold bench at
  that corner.
- An earlier run of the same benches, with the input switch quad at three
  times its width, read input gains 19 to 22 % low at fast_cold and
  slow_cold_high, which sent the quad back to minimum width (design notes).
- Every other row holds at every crossing.
