# Design failures

Each entry is a failure met while building siatra, with its cause and the fix.

## The gate-bias buffer had no bias in the rf bench
The first rf run read 27 dB of loss with the trim at code 15. IBIAS was written as a
source that drew 1 uA out of the pin, so the buffer's diode node sat at -0.6 V, the
buffer was off and VG_ON stayed at 0 V. The macro sinks IBIAS: the bench now drives
1 uA into the pin, and the same run reads 0.91 dB at code 10.

## Control-language vectors did not survive an analysis
The trim search in benches/trim_search.inc first kept its code and supply level in
vectors, which ngspice keeps in the plot of one analysis, so every bit after the
first found nothing. The search now keeps them in control variables.

## Icarus runs once a process
A second transient in the same ngspice run stops with "This VVP simulation has
already run and can not be reused": Icarus's engine is process-global. The system
bench (trim at 25 C, then use at the corner's temperature) is therefore a command
bench, benches/system.py, that runs the trim deck and the use deck as two ngspice
processes and passes the code from the first to the second through code_in.
