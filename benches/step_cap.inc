* ============================================================================
* step_cap.inc  kit-cell transient settings, typed out by tools/step_cap.py
* ============================================================================
.option klu method=gear chgtol=1e-15 trtol=4 reltol=2e-3 gmin=1e-11

* Each corner of this source is a breakpoint, so ngspice never steps across a clock edge, where Newton
* diverges in the kit cells. It drives only its own resistor. clock_start is the start of the first
* rising CLK edge, and the grid starts half a nanosecond before it.
vstep_cap step_cap 0 pwl(
+ 0.0000n 0m 1.0000n 1m 2.0000n 0m 3.0000n 1m 4.0000n 0m 5.0000n 1m 6.0000n 0m 7.0000n 1m
+ 8.0000n 0m 10.0000n 1m 12.0000n 0m 15.0000n 1m 19.0000n 0m 24.0000n 1m 30.0000n 0m 37.0000n 1m
+ 1953.1250n 0m 1954.1250n 1m 1955.1250n 0m 1956.1250n 1m 1957.1250n 0m 1958.1250n 1m 1959.1250n 0m 1960.1250n 1m
+ 1961.1250n 0m 1963.1250n 1m 1965.1250n 0m 1968.1250n 1m 1972.1250n 0m 1977.1250n 1m 1983.1250n 0m 1990.1250n 1m
+ 3906.2500n 0m
+ ) td={clock_start - 0.5n} r=0
rstep_cap step_cap 0 1meg
