vswr measures on known signals
* 1 V at the carrier on the output, and the bench's phase control. The test sets the current
* that the load draws, a function of the phase and of time.
* PHASE
brf rfout 0 v = sin(2 * 3.14159265358979 * 2.45e9 * time)
vload rfout antenna 0
bload antenna 0 i = CURRENT
