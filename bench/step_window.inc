* ============================================================================
* step_window.inc  Breakpoint train that caps the time step in a window
* ============================================================================
* ngspice has no windowed step cap, but it restarts small after every
* breakpoint, so a pulse train with a corner every grid (a deck parameter)
* holds the step under about 0.53 grid from `from` for `span`. The node is
* left unconnected to the regulator.
.subckt step_window from=0 span=1u
vtick tick 0 pulse(0 1 {from} {grid} {grid} {grid} {4*grid} {ceil(span/(4*grid))+1})
rtick tick 0 1meg
.ends step_window
