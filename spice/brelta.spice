* ============================================================================
* brelta.spice  modulator top level
* ============================================================================
.subckt brelta INP INN VREFP VREFN IBIAS CLK RST_N BS CAL_DONE
+ CAL_CODE9 CAL_CODE8 CAL_CODE7 CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 VDD VSS

* analog core
xcore INP INN VREFP VREFN IBIAS CLK clkn d cal eq intrst
+ CAL_CODE9 CAL_CODE8 CAL_CODE7 CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 VDD VSS brelta_core

* controller, clocked on the falling edge of CLK
xctrl clkn RST_N d BS cal eq intrst CAL_DONE
+ CAL_CODE9 CAL_CODE8 CAL_CODE7 CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 VDD VSS cal_ctrl

* wiring between blocks
cw_clkn clkn VSS 10f
cw_cal cal VSS 10f
cw_eq eq VSS 10f
cw_intrst intrst VSS 10f
.ends
