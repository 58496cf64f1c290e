* dac_core: the four-capacitor serial charge-sharing DAC with its buffer, for AALMIC.
* Ports: VDD VSS VREFP VREFN RB BO BOUT IB, then the switch lines (each X/XB pair from swdrv, X high
* closes): RD0..RD3 (read Ci onto RB), WR0..WR3 (write Ci from BO), IN0..IN3 (INIT: C0, C2 to
* VREFP; C1, C3 to VREFN), S01 S02 S03 S12 S13 S23 (pairwise share), AZ (buffer auto-zero).
* Every switch is a bootstrapped NMOS (cell bsw): the DAC nodes span 0.15..0.47 V, where a plain
* transmission gate at ss_cold does not conduct (review finding R4). The bootstraps of the read,
* write and share switches draw their charge from BO, never from a capacitor (VR = BO): BO is
* driven by the buffer to the level being read, written or shared.
* The four capacitors and their switches are identical, so any role can sit on any capacitor.
.subckt dac_core VDD VSS VREFP VREFN RB BO BOUT IB
+ RD0 RD0B RD1 RD1B RD2 RD2B RD3 RD3B WR0 WR0B WR1 WR1B WR2 WR2B WR3 WR3B
+ IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B
+ S01 S01B S02 S02B S03 S03B S12 S12B S13 S13B S23 S23B AZ AZB

* ---- capacitors: 2 pF cap_cmim (36.5 um square at 1.5 fF/um2); top plate on the DAC node,
* bottom plate (the one with the larger parasitic to substrate) on VSS. 2 pF keeps the DAC's kT/C
* at 45 uV rms, inside its 50 uV line.
XC0 C0 VSS cap_cmim w=36.5e-6 l=36.5e-6
XC1 C1 VSS cap_cmim w=36.5e-6 l=36.5e-6
XC2 C2 VSS cap_cmim w=36.5e-6 l=36.5e-6
XC3 C3 VSS cap_cmim w=36.5e-6 l=36.5e-6

* ---- switches ---------------------------------------------------------------------------------
* No MOS dummies: a plain dummy's channel charge falls as the level rises, while the bootstrapped
* main device's stays nearly constant. Each switch's opening charge is cancelled instead by a small
* capacitor from its own ENB line, which rises as it opens, to the capacitor node. These are metal
* overlap in the layout (read 0.25 fF, write 0.816 fF, INIT 0.707 fF, trimmed on inject at tt);
* the extracted core carries them, so this netlist has no C element for them.
* A read's own coupling cancels over its closing and opening, so the read coupling trims the
* share: W is read through every share, and its read switch's charge reaches F through the share
* switch.

* read: Cx onto RB. 0.3 um rather than the minimum: at 0.15 and 0.22 um a read across 0.3 V had
* not settled at ss_cold in fast mode (notes: minimum read switches left reads unsettled).
XRD0 VDD VSS VREFN BO C0 RB RD0 RD0B bsw w=0.3u
XRD1 VDD VSS VREFN BO C1 RB RD1 RD1B bsw w=0.3u
XRD2 VDD VSS VREFN BO C2 RB RD2 RD2B bsw w=0.3u
XRD3 VDD VSS VREFN BO C3 RB RD3 RD3B bsw w=0.3u

* write: BO onto Cx
XWR0 VDD VSS VREFN BO BO C0 WR0 WR0B bsw w=1u
XWR1 VDD VSS VREFN BO BO C1 WR1 WR1B bsw w=1u
XWR2 VDD VSS VREFN BO BO C2 WR2 WR2B bsw w=1u
XWR3 VDD VSS VREFN BO BO C3 WR3 WR3B bsw w=1u

* INIT: C0, C2 to VREFP, C1, C3 to VREFN; the bootstrap draws from the reference
XIN0 VDD VSS VREFN VREFP VREFP C0 IN0 IN0B bsw w=0.8u
XIN1 VDD VSS VREFN VREFN VREFN C1 IN1 IN1B bsw w=0.8u
XIN2 VDD VSS VREFN VREFP VREFP C2 IN2 IN2B bsw w=0.8u
XIN3 VDD VSS VREFN VREFN VREFN C3 IN3 IN3B bsw w=0.8u

* pairwise share: six, so no floating bus lies between the capacitors
XS01 VDD VSS VREFN BO C0 C1 S01 S01B bsw w=0.3u
XS02 VDD VSS VREFN BO C0 C2 S02 S02B bsw w=0.3u
XS03 VDD VSS VREFN BO C0 C3 S03 S03B bsw w=0.3u
XS12 VDD VSS VREFN BO C1 C2 S12 S12B bsw w=0.3u
XS13 VDD VSS VREFN BO C1 C3 S13 S13B bsw w=0.3u
XS23 VDD VSS VREFN BO C2 C3 S23 S23B bsw w=0.3u

* ---- buffer: RB on the non-inverting input, FB on the inverting one; its output leaves on BOUT,
* which the level above ties to BO (the bus that feeds the write switches, the FB switch, the
* shield and the comparator), so that a bench can open the loop at the output, ahead of every
* feedback path. The auto-zero level VAZ is VREFN.
XBUF VDD VSS IB RB FB BOUT AZ AZB VREFN buffer
* FB closes on BO except during auto-zero (EN = AZB)
XFB VDD VSS VREFN BO BO FB AZB AZ bsw w=1u

.ends dac_core
