.subckt csa_servo VDD VSS OUT VREF F VBB

* TRIM CURRENT
XRT1 VDD TS VSS sky130_fd_pr__res_high_po w=1 l=18.52 $ two shift units in parallel, 0.14 V at 45 uA, which is what the stack at VDD - F = 0.75 V leaves
XRT2 VDD TS VSS sky130_fd_pr__res_high_po w=1 l=18.52 $ second unit
XPT TD TRIM TS VDD sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 AD=11.6 AS=14.5 PD=82.32 PS=102.9 $ short and wide for a VDSAT near 0.13 V at 45 uA
XPTC F VCT TD VDD sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 AD=11.6 AS=14.5 PD=82.32 PS=102.9 $ cascode of the same size
XCI VDD TRIM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=13 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ about 38 pF, inverted over the whole trim range

* TRIM CASCODE BIAS
XNCT VCT VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 1/5 of the VBB unit, 2.5 uA
XPCT VCT VCT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ its VSG exceeds the cascode's at 45 uA by the trim branch's drop

* CURRENT DIVIDER
XND0 PD0 VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 2.5 uA
XPD0 PD0 PD0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 nf=10 AD=5.8 AS=6.96 PD=42.9 PS=51.48 $ ten PMOS units of 250 nA
XPD1 NF PD0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ one unit for the fast tail
XNF NF NF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ one NMOS unit, mirrored by the fast tail
* A stack of ten units passes a tenth of one unit's current in any region.
XPD2A D2A PD0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ ten in series, 25 nA
XPD2B D2B PD0 D2A VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2C D2C PD0 D2B VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2D D2D PD0 D2C VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2E D2E PD0 D2D VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2F D2F PD0 D2E VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2G D2G PD0 D2F VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2H D2H PD0 D2G VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2I D2I PD0 D2H VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XPD2J NS PD0 D2I VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ stack unit
XNS NS NS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=8 nf=10 AD=11.6 AS=13.92 PD=82.9 PS=99.48 $ ten NMOS units of 2.5 nA

* TRANSCONDUCTOR
* Ten units against one: at zero error the pair splits its tail 10 to 1, so OUT below VREF
* can source at most a tenth of what OUT above VREF can sink.
XMA MAD VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=8 nf=10 AD=11.6 AS=13.92 PD=82.9 PS=99.48 $ ten units
XMAC PA PA MAD VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=8 nf=10 AD=11.6 AS=13.92 PD=82.9 PS=99.48 $ diode-connected cascode, so both pair drains sit one VGS under PA
XMB MBD OUT TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ one unit
XMBC TRIM PA MBD VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ sinks the narrow side from TRIM
XTSA TAIL NS TS1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ slow tail, four units in series, 0.63 nA
XTSB TS1 NS TS2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ stack unit
XTSC TS2 NS TS3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ stack unit
XTSD TS3 NS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ stack unit
XPA PA PA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 nf=10 AD=5.8 AS=6.96 PD=42.9 PS=51.48 $ ten units
XPAO TRIM PA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ one unit sources a tenth of the wide side

* FAST TRANSCONDUCTOR
* Symmetric and about a hundred times the slow one. It is on only while FAST is high, so
* that start-up recovers from the trim's excursion in either direction at the same rate.
XFA FP1 VREF TAILF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ long, for about 0.3 uS at 63 nA and a linear range near 0.2 V
XFB FK OUT TAILF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ matches XFA
XSW TAILF FAST TF VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ small, for little charge at the mode change
XTFA TF NF TF1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ fast tail, four units in series, 63 nA
XTFB TF1 NF TF2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ stack unit
XTFC TF2 NF TF3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ stack unit
XTFD TF3 NF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ stack unit
XFP1 FP1 FP1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ mirror unit, L 8 for output resistance
XFPO TRIM FP1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ one unit, symmetric with the sink side; no cascode, because TRIM comes within one VSG of VDD at sf and -40 C
XFS FP1 FAST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ turns the mirror off at once in slow mode; left alone, its gate charge would reach TRIM over tens of us
* XPK stops the sink when TRIM reaches the level that passes about 60 uA, so the trim cannot
* wind up while OUT is clipped high at power-up.
XPK FK VPK TRIM VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ small, since its gate swings at the mode change
XSU FK EARLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ holds the trim at its floor early in start-up, so F is high while IN charges
XNK VPK VBB KS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 2.5 uA
XNKS KS FAST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ cuts the floor bias in slow mode
XPKS VPK FAST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ in slow mode XPK's gate goes to VDD, because its subthreshold current alone would swamp the slow transconductor
XPK1 K1 K1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ two VSG below VDD, one VSG under the trim device's gate
XPK2 VPK VPK K1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ same as XPK1

* POWER-UP TIMER
* TIMER starts at VSS and charges at 2.5 nA until the Schmitt inverter drops FAST. When VDD
* falls, the drain junction of XPTO discharges TIMER into its n-well, but only to a diode drop
* above VDD, so the fast-mode period after a short full dip of VDD is shorter.
XNTI PT NS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ 2.5 nA
XPTI PT PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ mirror unit
XPTO TIMER PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ sources 2.5 nA into TIMER
XCT VSS TIMER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=76 L=20 nf=4 AD=7.22 AS=10.83 PD=39.16 PS=58.74 $ about 4.4 pF, so FAST falls near 1.85 ms
XSP1 X1 TIMER VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ small and long, little current while TIMER passes the threshold
XSP2 SCHMITT TIMER X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ as XSP1
XSN2 SCHMITT TIMER X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ as XSP1
XSN1 X2 TIMER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ as XSP1
XSN3 VDD SCHMITT X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ weak feedback, a narrow hysteresis
XSP3 VSS SCHMITT X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ weak, as XSN3
XCS VSS SCHMITT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ 0.3 pF, so a time step of the simulator cannot carry the output across the hysteresis
XBP1 FASTB SCHMITT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ buffered, because a kick on the loads could flip the Schmitt inverter near its threshold
XBN1 FASTB SCHMITT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ first buffer stage, fast edges on a light load
XBP2 FAST FASTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ drives the mode switches
XBN2 FAST FASTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ on in slow mode; L 4 because shorter fully-on devices read negative thermal noise in this kit

* START-UP HOLD
* EARLY is high until TIMER passes about 0.85 V, near 1 ms. It must fall after OUT first
* clips high and before IN reaches its level, so that IN charges from the start.
XEP EARLY TIMER VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ weak pull-up, for a threshold near Vt of XEN
XEN EARLY TIMER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=2 AD=2.32 AS=4.64 PD=16.58 PS=33.16 $ far stronger than XEP for a threshold near 0.85 V, L 4 like XBN2
.ends csa_servo
