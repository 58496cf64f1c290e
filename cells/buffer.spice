* buffer: auto-zeroed two-stage Miller buffer for the AALMIC DAC (unity gain in use).
* Ports: VDD VSS IB INP FB OUT AZ AZB VAZ
*   IB    bias pin: the bias cell sinks 5 uA (fast) or 0.5 uA (low-power) from the diode-connected
*         PMOS here; every branch is a ratio of it, so the low-power buffer is this circuit at a
*         tenth of the current.
*   INP   non-inverting input (the read bus RB); FB inverting input (tied to OUT outside).
*   OUT   output (BO).
*   AZ/AZB auto-zero: while AZ is high FB is put on VAZ and OUT is stored on C_az, which closes
*         the nulling loop through the auxiliary pair; AZB is its complement.
*   VAZ   auto-zero level (VREFN).
* Stage 1: PMOS input pair, each device under a PMOS cascode whose gate is OUT, so that the input
* device's drain follows the input (read-bus capacitance), folded into NMOS cascodes whose gates are regulated by one-device
* boosters (the NMOS of this kit has an early voltage of only 1-2 V, so a plain cascode leaves the
* DC gain short of 75 dB), PMOS cascode mirror self-biased by a poly resistor.
* Stage 2: PMOS common source with an NMOS sink, Miller capacitor with a series poly resistor.
* Fast-mode currents (IB = 5 uA at tt): tails 45 + 22.5 uA, cascodes 2 x 11 uA, stage 2 150 uA,
* boosters 2 x 1 uA, references 2 x 5 uA. Supply current of the buffer alone at tt (operating
* point, unity gain at 0.15 V, fed from the bias cell): 271 uA fast, 32.6 uA low-power.
* The input cascodes take their gate from FB, not from OUT: on OUT they closed a second loop inside
* the buffer that the loop-gain bench, which opens the loop at OUT, could not open.
.subckt buffer VDD VSS IB INP FB OUT AZ AZB VAZ

* ---- bias references ---------------------------------------------------------------------
* IB diode and every PMOS mirror on IB: L = 0.5 um, W/L = 15 a unit (weak inversion). With L = 2 um
* the gate area put about 7 pF on IB (pole near 2 MHz); a full-scale copy kicks IB by 4 mV through
* the tail's gate-drain capacitance, and its slow return left 1.2 LSB on the copy at tt. At
* L = 0.5 um the node is a quarter of the area and the kick a quarter of the charge.
XPR  IB   IB   VDD  VDD  sg13_lv_pmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u
* 1 x into the NMOS reference diode.
XPN  NB   IB   VDD  VDD  sg13_lv_pmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u
* NMOS reference: L = 2 um, weak inversion, for the output sink's drain headroom at OUT = 0.15 V.
XNR  NB   NB   VSS  VSS  sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* ---- main input pair ---------------------------------------------------------------------
* 9 x tail (45 uA). Bulks of the pair on their common source (no body effect, and the
* gate-to-well charge follows the input).
XPT  TAIL IB   VDD  VDD  sg13_lv_pmos w=67.5u l=0.5u ng=9 as=11.5p ad=11.5p ps=69.1u pd=69.1u
* L = 0.5 um, 24 um: weak to moderate inversion at 12 uA a side (ss_cold) to 34 uA (ff_hot); less
* gate charge than 36 um, and a VSG 0.07 (ss_cold) to 0.14 V (ff_hot) above the cascode's, which is
* the input device's own drain voltage.
XM1  DX1  INP  TAIL TAIL sg13_lv_pmos w=24u l=0.5u ng=4 as=6.12p ad=6.12p ps=38u pd=38u
XM2  DX2  FB   TAIL TAIL sg13_lv_pmos w=24u l=0.5u ng=4 as=6.12p ad=6.12p ps=38u pd=38u
* Input cascodes, gate on FB: in use FB = BO = OUT = INP (VAZ during auto-zero), so the drain DX
* sits one cascode VSG above the input and follows it, and the input device's gate-drain charge
* faces a node that moves with RB (review finding R1). Wide and short (192 um / 0.3 um, bulk on its
* own source) for the lowest VSG: VSD of the input device = VSG(in) - VSG(cascode), 0.08 / 0.12 /
* 0.15 V at ss_cold / tt / ff_hot. RB's capacitance that does not follow it, buffer alone in unity
* gain, 100 kHz: 1.2 to 1.6 fF (tt, ss_cold, ff_hot); 16 to 17 fF without the cascodes.
XMC1 FX   FB   DX1  DX1 sg13_lv_pmos w=192u l=0.3u ng=16 as=36.7p ad=36.7p ps=222u pd=222u
XMC2 FD   FB   DX2  DX2 sg13_lv_pmos w=192u l=0.3u ng=16 as=36.7p ad=36.7p ps=222u pd=222u

* ---- nulling pair: half the main gm, same density: during auto-zero it alone slews Cc, so
* its tail sets how fast OUT returns to VREFN (22.5 uA / 1.5 pF, ~8 V/us at ss_cold) ----------
XPA  TAILA IB  VDD  VDD  sg13_lv_pmos w=33.75u l=0.5u ng=5 as=6.9p ad=6.9p ps=41.6u pd=41.6u
XA1  FX   VAZ  TAILA TAILA sg13_lv_pmos w=18u l=0.5u ng=3 as=6.12p ad=6.12p ps=36.7u pd=36.7u
XA2  FD   CAZ  TAILA TAILA sg13_lv_pmos w=18u l=0.5u ng=3 as=6.12p ad=6.12p ps=36.7u pd=36.7u

* ---- folding sinks: 9 x (45 uA: 22.5 + 11.25 from the pairs, ~11 through the cascodes) -----
XNS1 FX   NB   VSS  VSS  sg13_lv_nmos w=54u l=2u ng=9 as=18.4p ad=18.4p ps=109u pd=109u
XNS2 FD   NB   VSS  VSS  sg13_lv_nmos w=54u l=2u ng=9 as=18.4p ad=18.4p ps=109u pd=109u

* Overload clamps: in a full-scale step one input takes the whole tail and its folding node runs
* up toward the tail until the cascode reopens; recovering from there cost the down-going copy
* 12 mV at the end of the clock (ss_cold). A PMOS with gate and drain on VSS starts to conduct
* once the node passes |Vtp| (~0.45 V at ss_cold, 0.12 V above its rest level, which tracks an
* NMOS VGS), so it holds the node near its working level and leaves it alone in small signal.
XCL1 VSS  VSS  FX   FX   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XCL2 VSS  VSS  FD   FD   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* ---- regulated NMOS cascodes --------------------------------------------------------------
* Cascodes: L = 0.5 um, weak inversion at ~11 uA.
XNC1 X    GX   FX   VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC2 DL   GD   FD   VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Boosters: common-source NMOS sensing the folding node, 1 uA loads; deep weak inversion keeps
* the folding node low (~0.35 V at ss_cold), which leaves the cascode its drain headroom.
XB1  GX   FX   VSS  VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2  GD   FD   VSS  VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB1 GX   IB   VDD  VDD  sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPB2 GD   IB   VDD  VDD  sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- PMOS cascode mirror, self-biased: 11 uA x R3 ~ 0.1 V of drain for the top devices ------
XP3  A3   DH   VDD  VDD  sg13_lv_pmos w=28u l=1u ng=2 as=9.52p ad=9.52p ps=56.7u pd=56.7u
XPC3 DH   DL   A3   VDD  sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
* 38 squares of P+ poly, ~10 kOhm.
XR3  DH   DL   VSS  rppd w=0.5e-6 l=19e-6 b=0
XP4  A4   DH   VDD  VDD  sg13_lv_pmos w=28u l=1u ng=2 as=9.52p ad=9.52p ps=56.7u pd=56.7u
XPC4 X    DL   A4   VDD  sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* ---- second stage ------------------------------------------------------------------------
* PMOS driver: gm 1.95 mS at ss_cold (97 uA there), 2.3 mS at tt, for p2 against the 2 pF copy
* load; L = 0.3 um keeps its VSG low enough that X leaves the X-side cascode > 0.1 V of drain.
XP6  OUT  X    VDD  VDD  sg13_lv_pmos w=96u l=0.3u ng=8 as=32.6p ad=32.6p ps=193u pd=193u
* Output sink: 30 x the reference, L = 2 um in weak inversion, for drain headroom at OUT = 0.15 V
* (at ff_hot, 85 C, 0.15 V is only about 5 kT/q: the loop gain is lowest there).
XNO  OUT  NB   VSS  VSS  sg13_lv_nmos w=180u l=2u ng=18 as=61.2p ad=61.2p ps=361u pd=361u
* Miller capacitor 1.5 pF (cap_cmim 31.6 um square). Nulling resistor 8 squares of P+ poly
* (~2.1 kOhm): about four times 1/gm2 in fast mode, which puts the zero in the left half-plane
* near p2 (phase margin at ss_cold, fast, copy load: 61 deg with 0.7 kOhm, ~80 deg with this).
XRZ  OUT  CZ   VSS  rppd w=2e-6 l=16e-6 b=0
XCC  CZ   X    cap_cmim w=31.6e-6 l=31.6e-6

* ---- auto-zero -----------------------------------------------------------------------------
* OUT onto C_az while AZ is high (the level is VREFN, so an NMOS switch passes it); a half-size
* dummy driven by AZB takes back the channel charge.
XSAZ OUT  AZ   CAZ  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDAZ CAZ  AZB  CAZ  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* C_az 1 pF: holds 19 us; kT/C and the switch charge reach the input divided by gm1/gma = 2.
XCAZ CAZ  VSS  cap_cmim w=25.8e-6 l=25.8e-6
* FB onto VAZ while AZ is high (the FB-OUT switch outside is open then).
XSFB FB   AZ   VAZ  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends buffer
