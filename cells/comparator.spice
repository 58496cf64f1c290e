* comparator: bottom-plate sampled input, PMOS preamplifier with output offset storage,
* StrongARM latch and NOR SR latch.
*
* Ports: VDD VSS IB VIN VDAC VCM SMP SMPB SEL SELB RST RSTB LAT D DB
*   IB        bias pin, sinks the reference current (5 uA fast, 0.5 uA low-power); the
*             diode-connected PMOS on it is here.
*   VIN       analog input, sampled on the bottom plate of Cs while SMP is high.
*   VDAC      trial level (the DAC buffer output BO), on the bottom plate of Cs while SEL is high.
*   VCM       top-plate reset level (VREFN); also the bottom plate of the dummy.
*   SMP/SMPB, SEL/SELB, RST/RSTB: switch controls, X high closes, XB its complement.
*   LAT       latch strobe: regenerate while high, reset while low.
*   D/DB      decision, held by the SR latch from a strobe until the next one.
*             D = 1 when the sampled VIN is above VDAC.
*
* Phases: RST high puts both top plates (XP, XM) on VCM; RSTD, a copy of RST whose falling edge
* is delayed inside the cell, puts the stage-2 inputs (G2P, G2M) on VCM and the latch inputs (LP,
* LM) on VR, while each preamplifier stage amplifies its own offset onto its storage capacitors.
* The top plates open first: the charge their two reset switches inject unequally is then amplified
* and stored with the offsets while RSTD is still high, and cancelled with them. RSTD opens before
* SMP, so the sample is held by the top plate and the storage capacitors (bottom-plate sampling).
* With SEL closed the top plate moves to VCM + VDAC - VIN, and the preamplifier output change, free
* of its offset, reaches the latch.

.subckt comparator VDD VSS IB VIN VDAC VCM SMP SMPB SEL SELB RST RSTB LAT D DB

* ---- bias ---------------------------------------------------------------------------------------
* bias-line decoupling to VDD (about 200 fF): holds the mirrors' gate-source voltage against the
* latch's supply edges
XCIB IB VDD cap_cmim w=11.5u l=11.5u
* diode on the bias pin; long channel so the mirrors track
XMB0 IB IB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preamplifier tail, x8 of the pin current (40 uA fast / 4 uA low-power): gm for noise and speed
XMBT TAIL IB VDD VDD sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* reference current for the latch-side reset level VR, x1
XMBR VR IB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VR = Vgs of a long NMOS diode, about 0.5..0.7 V: common mode of the latch inputs
XMNR VR VR VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* decoupling of VR against the reset-switch edges (estimated 50 fF MIM)
XCVR VR VSS cap_cmim w=5.7u l=5.7u

* ---- RSTD: RST with its falling edge delayed -------------------------------------------------------
* A current-starved inverter: RST high discharges CDL at once; RST low lets a x1 copy of the bias
* current charge CDL, and RSTD falls when CDL crosses the next inverter's threshold. The delay,
* about CDL x 0.5 V / I, follows the mode with the bias (about 8 ns fast / 80 ns low-power at tt,
* 15 / 150 ns at ss_cold), so it stays a small fraction of the half clock between RST and SMP
* opening, and is long against the preamplifier's settling at the same current. Current flows only
* while RST is high.
* x1 mirror of the pin diode: the charging current
XMDS DLS IB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch of the starved inverter's pull-up, minimum length
XMDP DL RST DLS VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* discharges CDL within a nanosecond when RST rises
XMDN DL RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CDL about 80 fF: sets the delay with the bias current
XCDL DL VSS cap_cmim w=7.3u l=7.3u
* kit-size inverter: RSTD = delayed RST
XMD1 RSTD DL VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMD2 RSTD DL VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
* kit-size inverter: RSTDB, its complement, for the PMOS of the latch-side reset TGs
XMD3 RSTDB RSTD VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMD4 RSTDB RSTD VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
* RSTB is not needed inside the cell (every RST-driven switch is NMOS); the port stays as the
* interface lists it

* ---- sampling network ---------------------------------------------------------------------------
* SMP: VIN to the bottom plate BP, bootstrapped (VIN spans 0.05..0.55 V, where a plain gate stops
* conducting at ss_cold). w = 4 um, about 500 Ohm at ss_cold: with the 1 kOhm source and the
* top-plate reset switch, Cs settles to 11 bits well inside the 1.5 clocks before RST opens.
* The bootstrap draws its charge from VIN, the switch's own low-impedance source.
XSMP VDD VSS VCM VIN VIN BP SMP SMPB bsw w=4u
* SEL: VDAC to BP, bootstrapped; its load is Cs in series with the floating top plate (about
* 0.1 pF) and the bottom-plate wiring, so w = 1 um (about 2 kOhm at ss_cold) settles it in a few
* ns. The bootstrap draws its charge from VDAC (the buffer output).
XSEL VDD VSS VCM VDAC VDAC BP SEL SELB bsw w=1u
* Cs, 2 pF: top plate (PLUS) on the preamplifier gate, bottom plate (MINUS) switched
XCS XP BP cap_cmim w=36.46u l=36.46u
* matched dummy on the reference input, bottom plate on VCM
XCD XM VCM cap_cmim w=36.46u l=36.46u
* estimated wire and bottom-plate loads until drawn
CWBP BP VSS 20f
CWXP XP VSS 3f
CWXM XM VSS 3f
* top-plate reset switches, one per plate, equal so their charge is common mode. A plate holds
* for a whole conversion, and on the code path XP moves up to 0.15 V from VCM, where the switch
* leaks with VGS = 0: 0.5 um at minimum length leaks less than 2 um at 0.3 um (this kit's
* threshold falls with length). Code-path offset at ff_hot low-power 1.19 mV, against 0.15
* (notes/cmp-offset-on-the-code-path.md).
XMRP XP RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRM XM RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- preamplifier: two equal-topology stages, each with output offset storage ------------------
* Stage 1. PMOS input pair, weak inversion at 20 uA each (gm/Id about 20); WL = 10 um2 keeps the
* stored offset times the gain inside the linear range of the output
XMP1 O1P XP TAIL VDD sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP2 O1M XM TAIL VDD sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* loads: NMOS diode in parallel with a cross-coupled NMOS of k = 0.9 of its width; the positive
* feedback raises the gain by (1+k)/(1-k) and keeps it a ratio of like devices (about 10 in all)
XMLD1 O1M O1M VSS VSS sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMLD2 O1P O1P VSS VSS sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMLX1 O1M O1P VSS VSS sg13_lv_nmos w=2.25u l=1u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMLX2 O1P O1M VSS VSS sg13_lv_nmos w=2.25u l=1u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* Stage-1 output clamp: an antiparallel pair of NMOS diodes between O1P and O1M conducts only
* once the outputs are a threshold apart. On the code path the first compares see tens of mV, and
* the unclamped stage ran into its rails and recovered slowly into the next, small, compare.
XMK1 O1P O1P O1M VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMK2 O1M O1M O1P VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* stage-1 offset storage, about 150 fF: several times the stage-2 input capacitance
XC1P O1P G2P cap_cmim w=10u l=10u
XC1M O1M G2M cap_cmim w=10u l=10u
CWO1P O1P VSS 3f
CWO1M O1M VSS 3f
* stage-2 inputs reset to VCM (the stage-1 input level): NMOS switches, small and equal so their
* charge is common mode; what differs is divided by the stage-1 gain
XMG2P G2P RSTD VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2M G2M RSTD VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Stage 2: half of stage 1 at the same current density (20 uA tail fast, 2 uA low-power); a higher
* G2P lowers the current of XMP3, so O2P rises with O1P
XMBT2 TAIL2 IB VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3 O2M G2P TAIL2 VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP4 O2P G2M TAIL2 VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLD3 O2M O2M VSS VSS sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMLD4 O2P O2P VSS VSS sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMLX3 O2M O2P VSS VSS sg13_lv_nmos w=1.125u l=1u as=0.383p ad=0.383p ps=2.93u pd=2.93u
XMLX4 O2P O2M VSS VSS sg13_lv_nmos w=1.125u l=1u as=0.383p ad=0.383p ps=2.93u pd=2.93u
* stage-2 offset storage onto the latch inputs, about 150 fF
XC2P O2P LP cap_cmim w=10u l=10u
XC2M O2M LM cap_cmim w=10u l=10u
CWO2P O2P VSS 3f
CWO2M O2M VSS 3f
* latch-side reset to VR, TGs, on RSTD with the stage-2 inputs
XMOPN LP RSTD VR VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOPP LP RSTDB VR VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOMN LM RSTD VR VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOMP LM RSTDB VR VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- StrongARM latch (LAT high: regenerate) --------------------------------------------------
* a higher LP pulls N1 and then OA down: OA low sets D = 1
XMLT TS LAT VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair WL = 4 um2: its offset is divided by the gain of both stages (about 100)
XML1 N1 LP TS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 N2 LM TS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML3 OA OB N1 VSS sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 OB OA N2 VSS sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5 OA OB VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6 OB OA VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* precharge of outputs and internal nodes while LAT is low
XMPA OA LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB OB LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC N1 LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD N2 LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- SR latch ---------------------------------------------------------------------------------
* OA and OB each drive one inverter, so the latch outputs load them alike whatever D holds
XMIA1 SA OA VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMIA2 SA OA VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMIB1 SB OB VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMIB2 SB OB VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
* NOR SR latch: SA high sets D, SB high clears it, both low (latch reset) holds;
* D = NOR(SB, DB), DB = NOR(SA, D), kit-size NOR2 devices
XMSA1 D1 SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMSA2 D DB D1 VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMSA3 D SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMSA4 D DB VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMSB1 DB1 SA VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMSB2 DB D DB1 VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMSB3 DB SA VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMSB4 DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.ends comparator
