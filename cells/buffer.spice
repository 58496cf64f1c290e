* ============================================================================================
* buffer.spice: auto-zeroed two-stage Miller buffer for the DAC
* ============================================================================================
.subckt buffer VDD VSS IB INP FB OUT AZ AZB VAZ

* ---- bias references -------------------------------------------------------------------------
* Every PMOS on IB is L = 0.5 um, W/L = 15 a unit. At L = 2 um the gate area put a pole near
* 2 MHz on IB, and the tail's kick in a full-scale copy left 1.2 LSB at tt.
XPR  IB   IB   VDD  VDD  sg13_lv_pmos w=7.5u  l=0.5u ng=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u
* NB reference at 4 units: NB carries about 3 pF of sink gates, and OUT kicks it through the
* output sink's gate-drain capacitance in every copy. One unit left a 40 ns recovery that cost
* 0.45 LSB of copy settling at ff_hot.
XPN  NB   IB   VDD  VDD  sg13_lv_pmos w=30u   l=0.5u ng=4 as=5.1p  ad=5.1p  ps=34u   pd=34u
XNR  NB   NB   VSS  VSS  sg13_lv_nmos w=24u   l=2u   ng=4 as=4.08p ad=4.08p ps=30u   pd=30u

* ---- main input pair -------------------------------------------------------------------------
* Bulks on the common source, so the gate-to-well charge follows the input.
XPT  TAIL IB   VDD  VDD  sg13_lv_pmos w=67.5u l=0.5u ng=9 as=11.5p ad=11.5p ps=69.1u pd=69.1u
XM1  DX1  INP  TAIL TAIL sg13_lv_pmos w=24u   l=0.5u ng=4 as=6.12p ad=6.12p ps=38u   pd=38u
XM2  DX2  FB   TAIL TAIL sg13_lv_pmos w=24u   l=0.5u ng=4 as=6.12p ad=6.12p ps=38u   pd=38u
* Input cascodes with the gate on FB, which equals INP in use: the input device's drain then
* follows RB, and its gate-drain charge no longer loads the read bus (1.2 to 1.6 fF left). The
* gate is on FB and not OUT, so the loop opened at OUT has no second path inside the buffer.
XMC1 FX   FB   DX1  DX1  sg13_lv_pmos w=192u  l=0.3u ng=16 as=36.7p ad=36.7p ps=222u pd=222u
XMC2 FD   FB   DX2  DX2  sg13_lv_pmos w=192u  l=0.3u ng=16 as=36.7p ad=36.7p ps=222u pd=222u

* ---- nulling pair ----------------------------------------------------------------------------
* Half the main gm. During auto-zero it alone slews Cc, so its tail sets how fast OUT returns
* to VREFN.
XPA  TAILA IB  VDD   VDD   sg13_lv_pmos w=33.75u l=0.5u ng=5 as=6.9p ad=6.9p ps=41.6u pd=41.6u
XA1  FX   VAZ  TAILA TAILA sg13_lv_pmos w=18u    l=0.5u ng=3 as=6.12p ad=6.12p ps=36.7u pd=36.7u
XA2  FD   CAZ  TAILA TAILA sg13_lv_pmos w=18u    l=0.5u ng=3 as=6.12p ad=6.12p ps=36.7u pd=36.7u

* ---- folding sinks ---------------------------------------------------------------------------
XNS1 FX   NB   VSS  VSS  sg13_lv_nmos w=54u l=2u ng=9 as=18.4p ad=18.4p ps=109u pd=109u
XNS2 FD   NB   VSS  VSS  sg13_lv_nmos w=54u l=2u ng=9 as=18.4p ad=18.4p ps=109u pd=109u

* Overload clamps: in a full-scale step the folding node runs up toward the tail. A PMOS with
* gate and drain on VSS holds it about 0.12 V above its working level and is off in small signal.
XCL1 VSS  VSS  FX   FX   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XCL2 VSS  VSS  FD   FD   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* ---- regulated NMOS cascodes -----------------------------------------------------------------
* The kit's NMOS has an early voltage of 1 to 2 V, so a plain cascode leaves the gain short.
XNC1 X    GX   FX   VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC2 DL   GD   FD   VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Boosters at 3 uA. A full-scale copy drives GX or GD to a rail, and at 1 uA their return took
* 100 ns (0.81 LSB of copy settling at ss_cold). With 20 fF of wiring on each of GX and GD the
* copy at ss_cold went from 0.21 to 0.38 LSB, so their wiring must stay under about 20 fF.
XB1  GX   FX   VSS  VSS  sg13_lv_nmos w=6u   l=1u   ng=3 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XB2  GD   FD   VSS  VSS  sg13_lv_nmos w=6u   l=1u   ng=3 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XPB1 GX   IB   VDD  VDD  sg13_lv_pmos w=4.5u l=0.5u ng=3 as=1.02p ad=1.02p ps=8.0u  pd=8.0u
XPB2 GD   IB   VDD  VDD  sg13_lv_pmos w=4.5u l=0.5u ng=3 as=1.02p ad=1.02p ps=8.0u  pd=8.0u

* ---- PMOS cascode mirror, self-biased --------------------------------------------------------
* The cascodes are wide for a low VSG, which leaves the top devices more drain voltage
* (VSG(top) + I R3 - VSG(cascode)). At 16 um the top devices sat at about 4 kT/q at ff_hot and
* the loop gain there was 71.8 dB.
XP3  A3   DH   VDD  VDD  sg13_lv_pmos w=28u l=1u   ng=2 as=9.52p ad=9.52p ps=56.7u pd=56.7u
XPC3 DH   DL   A3   VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=5.44p ad=5.44p ps=40u   pd=40u
XR3  DH   DL   VSS  rppd w=0.5e-6 l=19e-6 b=0
XP4  A4   DH   VDD  VDD  sg13_lv_pmos w=28u l=1u   ng=2 as=9.52p ad=9.52p ps=56.7u pd=56.7u
XPC4 X    DL   A4   VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=5.44p ad=5.44p ps=40u   pd=40u

* ---- second stage ----------------------------------------------------------------------------
XP6  OUT  X    VDD  VDD  sg13_lv_pmos w=96u  l=0.3u ng=8  as=32.6p ad=32.6p ps=193u pd=193u
* L = 2 um in weak inversion for drain headroom at OUT = 0.15 V
XNO  OUT  NB   VSS  VSS  sg13_lv_nmos w=180u l=2u   ng=18 as=61.2p ad=61.2p ps=361u pd=361u
* Rz about four times 1/gm2 in fast mode: the zero sits near p2 in the left half-plane.
XRZ  OUT  CZ   VSS  rppd w=2e-6 l=16e-6 b=0
XCC  CZ   X    cap_cmim w=31.6e-6 l=31.6e-6

* ---- auto-zero -------------------------------------------------------------------------------
* Two switches in series, their middle node AZM tied to VAZ while they are open. C_az floats
* through every copy, and a single switch's own drain-source capacitance (0.3 fF) carried OUT's
* steps onto it: 3e-4 of each step, 72 dB of loop gain at 0.15 V. The tie also leaves the
* held switch no drain-source voltage to leak with.
XSAZ OUT  AZ   AZM  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSAC AZM  AZ   CAZ  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSAM AZM  AZB  VAZ  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDAZ CAZ  AZB  CAZ  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 pF holds the null through a low-power conversion; its errors reach the input divided by 2.
XCAZ CAZ  VSS  cap_cmim w=25.8e-6 l=25.8e-6
XSFB FB   AZ   VAZ  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends buffer
