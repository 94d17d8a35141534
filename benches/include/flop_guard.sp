* SOLVER GUARD FOR THE SEQUENCER'S FLOPS
* A source on a node of its own, which loads nothing. Its corners are time-step
* breakpoints 0.2, 0.4, 0.6 and 0.8 ns after each ph1 source ramp ends, through
* the window where the sequencer's flops change their outputs. Each breakpoint
* restarts the step small, so no step covers both a flop's clock edge and the
* next-state change of its neighbours. With trtol=3 and no guard, at fast_hot
* a count bit stayed at 1 on the edges from 31 and 35, and ready never rose.
* Decks that include it run at trtol=3.
vflop_guard flop_guard 0 pulse(0 1 10.4n 0.2n 0.2n 0.2n 1u)
rflop_guard flop_guard 0 1meg
