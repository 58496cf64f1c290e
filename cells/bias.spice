* ============================================================================================
* bias.spice: current reference, flat over corners, with start-up
* ============================================================================================
.subckt bias VDD VSS FAST_Q IBUF ICMP

* ---- core: beta multiplier, 0.5 uA a branch at tt -------------------------------------------
* Weak inversion, so the branch current is n UT ln(4) / R (PTAT). K = 4 as four separate
* devices, so each draws its own mismatch.
XM1  NG   NG   VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A NX   NG   NR   VSS  sg13_lv_nmos w=2u  l=2u  ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B NX   NG   NR   VSS  sg13_lv_nmos w=2u  l=2u  ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C NX   NG   NR   VSS  sg13_lv_nmos w=2u  l=2u  ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D NX   NG   NR   VSS  sg13_lv_nmos w=2u  l=2u  ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1  NR   NR1  VSS  rppd w=0.5e-6 l=27e-6 b=0
XR2  NR1  NR2  VSS  rppd w=0.5e-6 l=27e-6 b=0
XR3  NR2  NR3  VSS  rppd w=0.5e-6 l=27e-6 b=0
XR4  NR3  NR4  VSS  rppd w=0.5e-6 l=27e-6 b=0
XR5  NR4  NR5  VSS  rppd w=0.5e-6 l=27e-6 b=0
XR6  NR5  VSS  VSS  rppd w=0.5e-6 l=27e-6 b=0
XM3  NX   NX   VDD  VDD  sg13_lv_pmos w=4u  l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4  NG   NX   VDD  VDD  sg13_lv_pmos w=4u  l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC1  NG   VSS  cap_cmim w=8.2e-6 l=8.2e-6

* ---- core start-up -------------------------------------------------------------------------
* MS3 pulls NS high while the core is off and MS1 then pulls NX down. Once running, MS2 sinks
* more than MS3 sources and MS1 turns off; MS4 keeps MS1 at VGS < 0 from then on.
XMS3 NS   VSS  VDD  VDD  sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 NS   NG   VSS  VSS  sg13_lv_nmos w=2u    l=2u  ng=2 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMS1 NX   NS   NSS  VSS  sg13_lv_nmos w=0.5u  l=0.5u ng=1 as=0.17p ad=0.17p  ps=1.68u pd=1.68u
XMS4 NSS  NSS  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.5u ng=1 as=0.17p ad=0.17p  ps=1.68u pd=1.68u

* ---- threshold reference: VGS(MA) / RV, 1.3 uA at tt ------------------------------------------
* This current falls with temperature and with a faster process where the core's rises, so
* the buffer's sum below takes 80 % from here and 20 % from the core. MPS feeds the loop a
* trickle of core current, which is its start-up: the zero state then has ND pulled high.
XMA  ND   NV   VSS  VSS  sg13_lv_nmos w=4u  l=2u  ng=4 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMF  NP   ND   NV   VSS  sg13_lv_nmos w=8u  l=1u  ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMPD NP   NP   VDD  VDD  sg13_lv_pmos w=8u  l=2u  ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMPA ND   NP   VDD  VDD  sg13_lv_pmos w=8u  l=2u  ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMPS ND   NX   VDD  VDD  sg13_lv_pmos w=0.5u l=4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRV1 NV   NV1  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV2 NV1  NV2  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV3 NV2  NV3  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV4 NV3  NV4  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV5 NV4  NV5  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV6 NV5  NV6  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV7 NV6  NV7  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV8 NV7  NV8  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV9 NV8  NV9  VSS  rppd w=0.5e-6 l=38e-6 b=0
XRV10 NV9 VSS  VSS  rppd w=0.5e-6 l=38e-6 b=0

* ---- buffer sum: 1 uA at tt into two unit fingers ---------------------------------------------
* Within 3 % over the three corners (5.03 / 5.19 / 5.02 uA fast-mode output at ss_cold / tt /
* ff_hot, operating point), where the core alone spreads by x0.58 and x1.53.
XMPO NSUM NP   VDD  VDD  sg13_lv_pmos w=4u   l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPP NSUM NX   VDD  VDD  sg13_lv_pmos w=0.7u l=2u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XMSM NSUM NSUM VSS  VSS  sg13_lv_nmos w=2u   l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- outputs: ten unit fingers fast, one low-power ------------------------------------------
* Fingers of 1 um, not wider devices, so the ratio holds in weak inversion. The comparator
* keeps the core's current.
XMB0 IBUF NSUM VSS  VSS  sg13_lv_nmos w=1u l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 NBF  NSUM VSS  VSS  sg13_lv_nmos w=9u l=2u    ng=9 as=1.7p  ad=1.7p  ps=12.4u pd=12.4u
XSB  IBUF FAST_Q NBF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC0 ICMP NG   VSS  VSS  sg13_lv_nmos w=1u l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1 NCF  NG   VSS  VSS  sg13_lv_nmos w=9u l=2u    ng=9 as=1.7p  ad=1.7p  ps=12.4u pd=12.4u
XSC  ICMP FAST_Q NCF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Starting guesses only: with two self-biased loops here, Newton otherwise met NaN in some
* operating points of the DAC benches (copy_offset at 0.45 V, ss_cold).
.nodeset v(NG)=0.28 v(NX)=0.78 v(ND)=0.5 v(NV)=0.26 v(NP)=0.79 v(NSUM)=0.29
.ends bias
