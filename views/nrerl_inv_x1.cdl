* nrerl_inv_x1: the hand schematic cells/nrerl_inv_x1.cdl, copied by nrerl.views
* nrerl_inv_x1 -- nRERL inverter, Lim/Kim/Chae JSSC 2000: the Fig. 6(a) buffer
* with the output roles crossed (dual rail: Y = not A costs no device).
* Hand-written from the circuit; never derived from the layout.
*
* Pins as nrerl_buf_x1:
*   A  AB      dual-rail input, energised by the previous stage
*   Y  YB      dual-rail output, Y = not A
*   PHI_FI     forward isolation gate       phase i     (M5, M6)
*   PHI_FL     forward logic drain          phase i+1   (M1, M2)
*   PHI_BL     backward logic drain         phase i+2   (M3, M4)
*   PHI_BI     backward isolation gate      phase i+3   (M7, M8)
*   VDD        middle rail, carried through for the kit rows; no device
*   VSS        outer rails, substrate tie and clamp ground
*
* Forward: A high turns M1 on and PHI_FL charges YB through M5 (AB: M2, M6, Y).
* Backward: A is recovered through M7 by M3, so M3's gate is the output that
* A produced, YB (and AB's M4 is gated by Y): the backward function is the
* inverse of the forward one, as reversibility needs.
.SUBCKT nrerl_inv_x1 A AB Y YB PHI_FI PHI_FL PHI_BL PHI_BI VDD VSS
* forward logic switches, bootstrapped by the isolated inputs
M1 PHI_FL A  N1 VSS sg13_lv_nmos W=2u L=0.13u
M2 PHI_FL AB N2 VSS sg13_lv_nmos W=2u L=0.13u
* backward logic switches, gated by the output each input produced
M3 PHI_BL YB N3 VSS sg13_lv_nmos W=2u L=0.13u
M4 PHI_BL Y  N4 VSS sg13_lv_nmos W=2u L=0.13u
* forward isolation switches, crossed: N1 feeds YB, N2 feeds Y
M5 N1 PHI_FI YB VSS sg13_lv_nmos W=0.3u L=0.13u
M6 N2 PHI_FI Y  VSS sg13_lv_nmos W=0.3u L=0.13u
* backward isolation switches: recover the inputs' charge into PHI_BL
M7 N3 PHI_BI A  VSS sg13_lv_nmos W=0.3u L=0.13u
M8 N4 PHI_BI AB VSS sg13_lv_nmos W=0.3u L=0.13u
* cross-coupled clamps: ground the undriven output rail
M9  Y  YB VSS VSS sg13_lv_nmos W=0.3u L=0.13u
M10 YB Y  VSS VSS sg13_lv_nmos W=0.3u L=0.13u
.ENDS
