* nrerl_buft_x1: the hand schematic cells/nrerl_buft_x1.cdl, copied by nrerl.views
* nrerl_buft_x1 -- nRERL buffer with input isolation switches M_T, Lim/Kim/Chae
* JSSC 2000, Fig. 4(c) applied to the Fig. 6(a) buffer (section II-C): the gate
* G1 (G2) of the logic switch M1 (M2) sits behind a small switch MT1 (MT2) from
* the input net, so while PHI_FL rises it sees only MT1's diffusion: the boost
* factor b stays high however long or shared the input net is.
* Hand-written from the circuit; never derived from the layout.
*
* Pins as nrerl_buf_x1:
*   A  AB      dual-rail input, energised by the previous stage
*   Y  YB      dual-rail output (Y = A)
*   PHI_FI     forward isolation gate       phase i     (M5, M6, MT1, MT2)
*   PHI_FL     forward logic drain          phase i+1   (M1, M2)
*   PHI_BL     backward logic drain         phase i+2   (M3, M4)
*   PHI_BI     backward isolation gate      phase i+3   (M7, M8)
*   VDD        middle rail, carried through for the kit rows; no device
*   VSS        outer rails, substrate tie and clamp ground
*
* Why MT1/MT2 take phase i (PHI_FI). M_T is "an additional isolation switch"
* (II-C) between the input net and the logic switch's gate G. An isolation
* switch's gate phase must give the switch it feeds a pulse that nests that
* switch's clock (III-A: "a pulse that nests the pulse of the clock that
* drives its logic switch"), here phase i+1: M_T conducts while the input
* rises (step T_i) and is off while phase i+1 rises (T_i+1) -- "off because
* both its source and drain are high and its gate voltage is falling" (II-C,
* Fig. 4(a), of the input's own isolation switch, gated by phase i-1) or high.
* Two phases do both: i-1 (high in T_i, falling in T_i+1) and i (rising in
* T_i, high in T_i+1). Phase i+1 conducts during the boost (G is not
* isolated), i+2 and i+3 are low while the input rises (G never charges), i+4
* falls while it rises (G charges to half). No phase is also high when the
* input is recovered (T_i+4), so G's charge is never taken back adiabatically:
* phase i-1 rises again in T_i+5 and dumps it into the low input every token;
* phase i keeps G charged through the null and dumps it only when the next
* bit differs, and charges it behind the input as a source follower. By
* simulation (tests/test_sim.py, test_isolation_gate_phase; figures in the
* README, "M_T's phase") phase i-1 takes less energy at the template's bits,
* but its energy per cycle rises from T = 50 to 100 ns at tt: the dumps and
* leakage outweigh the adiabatic part, which breaks the library's stated
* figure that energy falls as the transition slows. Phase i keeps that figure
* and every other; it is also this stage's own PHI_FI, so no fifth phase pin.
.SUBCKT nrerl_buft_x1 A AB Y YB PHI_FI PHI_FL PHI_BL PHI_BI VDD VSS
* input isolation switches M_T: the logic switches' gates G1/G2 behind them
MT1 A  PHI_FI G1 VSS sg13_lv_nmos W=0.3u L=0.13u
MT2 AB PHI_FI G2 VSS sg13_lv_nmos W=0.3u L=0.13u
* forward logic switches, bootstrapped on G1/G2
M1 PHI_FL G1 N1 VSS sg13_lv_nmos W=2u L=0.13u
M2 PHI_FL G2 N2 VSS sg13_lv_nmos W=2u L=0.13u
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
