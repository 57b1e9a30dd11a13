* Tester settings of the trim at 25 C
* IREP puts 250 mV across the replica when the series arm is 7.5 ohm (tt, 25 C).
.param irep_test=1.424m vtrim_test=0.25
.csparam irep_test={irep_test}
.csparam vtrim_test={vtrim_test}
