* nrerl_buf_x1: the hand schematic cells/nrerl_buf_x1.cdl, copied by nrerl.views
* nrerl_buf_x1 -- nRERL buffer, Lim/Kim/Chae JSSC 2000, Fig. 6(a), M1-M10.
* Hand-written from the circuit; never derived from the layout.
*
* Pins
*   A  AB      dual-rail input  (X0, /X0), energised by the previous stage
*   Y  YB      dual-rail output (X1, /X1), energised through this stage
*   PHI_FI     forward isolation gate       phase i     (M5, M6)
*   PHI_FL     forward logic drain          phase i+1   (M1, M2)
*   PHI_BL     backward logic drain         phase i+2   (M3, M4)
*   PHI_BI     backward isolation gate      phase i+3   (M7, M8)
*   VDD        middle rail of the double-height cell; carried through for
*              the kit rows, no device of this cell touches it
*   VSS        outer rails, substrate tie and clamp ground
*
* A stage placed at phase i takes PHI_FI..PHI_BI from phases i..i+3 (mod 6).
.SUBCKT nrerl_buf_x1 A AB Y YB PHI_FI PHI_FL PHI_BL PHI_BI VDD VSS
* forward logic switches, bootstrapped by the isolated inputs
M1 PHI_FL A  N1 VSS sg13_lv_nmos W=2u L=0.13u
M2 PHI_FL AB N2 VSS sg13_lv_nmos W=2u L=0.13u
* backward logic switches, gated by this stage's own outputs
M3 PHI_BL Y  N3 VSS sg13_lv_nmos W=2u L=0.13u
M4 PHI_BL YB N4 VSS sg13_lv_nmos W=2u L=0.13u
* forward isolation switches
M5 N1 PHI_FI Y  VSS sg13_lv_nmos W=0.3u L=0.13u
M6 N2 PHI_FI YB VSS sg13_lv_nmos W=0.3u L=0.13u
* backward isolation switches: recover the inputs' charge into PHI_BL
M7 N3 PHI_BI A  VSS sg13_lv_nmos W=0.3u L=0.13u
M8 N4 PHI_BI AB VSS sg13_lv_nmos W=0.3u L=0.13u
* cross-coupled clamps: ground the undriven output rail
M9  Y  YB VSS VSS sg13_lv_nmos W=0.3u L=0.13u
M10 YB Y  VSS VSS sg13_lv_nmos W=0.3u L=0.13u
.ENDS
