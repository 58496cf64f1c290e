* dac_core: the four-capacitor serial charge-sharing DAC with its buffer, for AALMIC.
* Every switch is a bootstrapped NMOS (cell bsw): the DAC nodes span 0.15..0.47 V, where a plain
* transmission gate at ss_cold does not conduct (review finding R4). The bootstraps of the read,
* write and share switches draw their charge from BO, which the buffer drives to the level being
* read, written or shared.
* There are no MOS dummies. The opening charge of the read, write and INIT switches is taken back
* by a coupling from the switch's own ENB line to its capacitor node, drawn in the layout as
* metal overlap (about 0.13, 0.82 and 0.71 fF); the extracted core carries it, so the netlist has
* no C element for it, and no wire estimate.
* The four capacitors and their switches are identical, so any role can sit on any capacitor.
.subckt dac_core VDD VSS VREFP VREFN RB BO BOUT IB
+ RD0 RD0B RD1 RD1B RD2 RD2B RD3 RD3B WR0 WR0B WR1 WR1B WR2 WR2B WR3 WR3B
+ IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B
+ S01 S01B S02 S02B S03 S03B S12 S12B S13 S13B S23 S23B AZ AZB

* ---- capacitors ------------------------------------------------------------------------------
* Each 2 pF capacitor is four cap_cmim units of 18.25 um in a common-centroid array with a dummy
* ring; top plate on the DAC node, bottom plate on VSS.
XC0A C0 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC0B C0 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC0C C0 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC0D C0 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC1A C1 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC1B C1 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC1C C1 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC1D C1 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC2A C2 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC2B C2 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC2C C2 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC2D C2 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC3A C3 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC3B C3 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC3C C3 VSS cap_cmim w=18.25e-6 l=18.25e-6
XC3D C3 VSS cap_cmim w=18.25e-6 l=18.25e-6

* ---- read switches ---------------------------------------------------------------------------
XRD0 VDD VSS VREFN BO C0 RB RD0 RD0B bsw w=0.15u
XRD1 VDD VSS VREFN BO C1 RB RD1 RD1B bsw w=0.15u
XRD2 VDD VSS VREFN BO C2 RB RD2 RD2B bsw w=0.15u
XRD3 VDD VSS VREFN BO C3 RB RD3 RD3B bsw w=0.15u

* ---- write switches --------------------------------------------------------------------------
XWR0 VDD VSS VREFN BO BO C0 WR0 WR0B bsw w=1u
XWR1 VDD VSS VREFN BO BO C1 WR1 WR1B bsw w=1u
XWR2 VDD VSS VREFN BO BO C2 WR2 WR2B bsw w=1u
XWR3 VDD VSS VREFN BO BO C3 WR3 WR3B bsw w=1u

* ---- INIT switches ---------------------------------------------------------------------------
XIN0 VDD VSS VREFN VREFP VREFP C0 IN0 IN0B bsw w=0.8u
XIN1 VDD VSS VREFN VREFN VREFN C1 IN1 IN1B bsw w=0.8u
XIN2 VDD VSS VREFN VREFP VREFP C2 IN2 IN2B bsw w=0.8u
XIN3 VDD VSS VREFN VREFN VREFN C3 IN3 IN3B bsw w=0.8u

* ---- pairwise share switches -----------------------------------------------------------------
XS01 VDD VSS VREFN BO C0 C1 S01 S01B bsw w=0.3u
XS02 VDD VSS VREFN BO C0 C2 S02 S02B bsw w=0.3u
XS03 VDD VSS VREFN BO C0 C3 S03 S03B bsw w=0.3u
XS12 VDD VSS VREFN BO C1 C2 S12 S12B bsw w=0.3u
XS13 VDD VSS VREFN BO C1 C3 S13 S13B bsw w=0.3u
XS23 VDD VSS VREFN BO C2 C3 S23 S23B bsw w=0.3u

* ---- buffer ----------------------------------------------------------------------------------
* RB on the non-inverting input, FB on the inverting one; the output leaves on BOUT, which the
* level above ties to BO, so that a bench can open the loop ahead of every feedback path.
XBUF VDD VSS IB RB FB BOUT AZ AZB VREFN buffer
* FB closes on BO except during auto-zero
XFB VDD VSS VREFN BO BO FB AZB AZ bsw w=1u
.ends dac_core
