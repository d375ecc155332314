* ============================================================================
* comparator.spice  StrongARM comparator with NAND SR latch
* ============================================================================
* inputs: INP INN CLK
* outputs: Q QB
.subckt comparator INP INN CLK Q QB VDD VSS

* ----------------------------------------------------------------------------
* tail and input pair
* ----------------------------------------------------------------------------
XTAIL       TAIL     CLK      VSS   VSS  sg13_lv_nmos w=0.3u  l=1u    ng=1 ; IF 160 in triode, W/L 0.3 holds the pair near 8 uA a side
XINP        DP       INP      TAIL  VSS  sg13_lv_nmos w=2u    l=1u    ng=2 ; IF 5 at VCMO, WL 2 um2 for a pair sigma of 3.9 mV
XINN        DN       INN      TAIL  VSS  sg13_lv_nmos w=2u    l=1u    ng=2 ; IF 5 at VCMO, matched to XINP

* ----------------------------------------------------------------------------
* regenerative latch
* ----------------------------------------------------------------------------
XLATNP      LATCH_P  LATCH_N  DP    VSS  sg13_lv_nmos w=0.6u  l=0.3u  ng=1 ; IF 6, L 0.3u keeps its share of the offset under 3 mV
XLATNN      LATCH_N  LATCH_P  DN    VSS  sg13_lv_nmos w=0.6u  l=0.3u  ng=1 ; IF 6, matched to XLATNP
XLATPP      LATCH_P  LATCH_N  VDD   VDD  sg13_lv_pmos w=0.6u  l=0.3u  ng=1 ; IF 10, turns on last, so its mismatch is divided most
XLATPN      LATCH_N  LATCH_P  VDD   VDD  sg13_lv_pmos w=0.6u  l=0.3u  ng=1 ; IF 10, matched to XLATPP

* ----------------------------------------------------------------------------
* reset switches
* ----------------------------------------------------------------------------
XRSTLP      LATCH_P  CLK      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 switch, precharges in under 2 ns with little load
XRSTLN      LATCH_N  CLK      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 switch, as XRSTLP
XRSTDP      DP       CLK      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 switch, clears the pair drains every cycle
XRSTDN      DN       CLK      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 switch, as XRSTDP

* ----------------------------------------------------------------------------
* output buffers
* ----------------------------------------------------------------------------
* Two inverters sit between each latch output and the SR latch. Connected
* directly, a NAND input loads the latch differently in each stored state,
* which gave 0.3 mV of hysteresis, while these inverters start every cycle
* from reset. The first one switches at 0.51 V at ss_cold, below the 0.60 V
* to which the losing side dips there.
XSETINVP    SET      LATCH_P  VDD   VDD  sg13_lv_pmos w=0.15u l=0.3u  ng=1 ; IF 70 on, weak and long to pull the switching point down
XSETINVN    SET      LATCH_P  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; IF 100 on, strong to pull the switching point down
XSETBUFP    SET_B    SET      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 on, drives one NAND input
XSETBUFN    SET_B    SET      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; IF 100 on, drives one NAND input
XRESETINVP  RESET    LATCH_N  VDD   VDD  sg13_lv_pmos w=0.15u l=0.3u  ng=1 ; IF 70 on, mirror of XSETINVP
XRESETINVN  RESET    LATCH_N  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; IF 100 on, mirror of XSETINVN
XRESETBUFP  RESET_B  RESET    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 on, mirror of XSETBUFP
XRESETBUFN  RESET_B  RESET    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; IF 100 on, mirror of XSETBUFN

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------
XSETP       Q        SET_B    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 on, raises Q and its loads within 1 ns
XHOLDP      Q        QB       VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 on, as XSETP
XHOLDN      Q        QB       QX    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; IF 100 on, late feedback input next to the output
XSETN       QX       SET_B    VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; IF 100 on, twice the pMOS width for the series pair
XRESETP     QB       RESET_B  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 on, mirror of XSETP
XHOLDBP     QB       Q        VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; IF 70 on, mirror of XHOLDP
XHOLDBN     QB       Q        QBX   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; IF 100 on, mirror of XHOLDN
XRESETN     QBX      RESET_B  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; IF 100 on, mirror of XSETN

.ends
