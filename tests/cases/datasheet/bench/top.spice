* top level of the demo deck
.subckt top a vss
xbeta a mid vss beta w=2
xlogic mid vss logic
xbuffer mid vss vss vss vss buffered sky130_fd_sc_hd__buf_1
.ends
