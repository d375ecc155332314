* ============================================================================
* cmp_mux.spice  comparator input selector
* ============================================================================
* inputs: X1P X1N X2P X2N CALD CALB
* outputs: OUTP OUTN
.subckt cmp_mux X1P X1N X2P X2N CALD CALB OUTP OUTN VDD VSS

* first integrator in calibration
XM1p_n OUTP CALD X1P VSS sg13_lv_nmos w=1u l=0.13u ; switch, IC 8 at mid-rail, into the comparator's gates only
XM1p_p OUTP CALB X1P VDD sg13_lv_pmos w=2u l=0.13u ; switch
XM1n_n OUTN CALD X1N VSS sg13_lv_nmos w=1u l=0.13u ; switch
XM1n_p OUTN CALB X1N VDD sg13_lv_pmos w=2u l=0.13u ; switch

* second integrator in conversion
XM2p_n OUTP CALB X2P VSS sg13_lv_nmos w=1u l=0.13u ; switch
XM2p_p OUTP CALD X2P VDD sg13_lv_pmos w=2u l=0.13u ; switch
XM2n_n OUTN CALB X2N VSS sg13_lv_nmos w=1u l=0.13u ; switch
XM2n_p OUTN CALD X2N VDD sg13_lv_pmos w=2u l=0.13u ; switch
.ends
