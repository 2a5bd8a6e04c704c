vbat carrier measure on known currents
* The battery source of the pa bench loaded by a current that the test sets, a function of time.
vbat vbat 0 3.3
bload vbat 0 i = CURRENT
