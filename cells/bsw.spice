* ------------------------------------------------------------------------------------------------
* bsw.spice: bootstrapped NMOS switch for the DAC and inputs
* ------------------------------------------------------------------------------------------------
* VR must be a low-impedance node near the switched level: lifting the bottom plate draws about
* 15 fF x (V(VR) - VL) from it, which on a held 2 pF capacitor was 3 mV (notes: bootstrap charge
* drawn from a held capacitor). In the DAC it is BO, elsewhere the driving source.
* VL is VREFN rather than VSS, so MN4 rests at VGS = -0.15 V; at 0 V it leaked 440 pA at ff_hot.
* While closed, G sits near V(VR) + 0.92 (VDD - VL), so the main device's overdrive and channel
* charge hardly change with the level. Note that G is then up to about 1.5 V above VSS (0.45 V
* level, 1.32 V supply), and at a closing G leads A and B by more than VDD for a few ns, until
* the switched node has followed.
.subckt bsw VDD VSS VL VR A B EN ENB w=1u
* main switch: minimum L, because a longer one leaked more at ff_hot (its threshold falls with L)
XMS  B  G  A  VSS sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
* Cb 96 fF against about 8 fF on G
XCB  P  N  cap_cmim w=8e-6 l=8e-6
* open: N to VL, P to VDD, G to VSS through the cascode MN3
XMN1 N  ENB VL  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 VDD G  P   P   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 G  VDD NC  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* closed: P onto G through MP2, whose gate Y is pulled to N
XMP2 G  Y   P   P   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 Y  EN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMN5 Y  EN  N   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMN6 Y  G   N   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* closed: bottom plate N lifted to V(VR)
XMN4 N  G   VR  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bsw
