* sulpipe_bias: bias distributor, four lines from the IBIAS unit
* IBIAS: 20 uA into the pin from a source returned to VDDA. Lines, each for a 10 uA unit:
*   VBN   gate of a diode-connected nfet W=4 L=1 carrying the 10 uA unit
*   VBNC  gate of the nfet cascode (W=4 L=0.5) that stacks on such a device
*   VBP   gate of a diode-connected pfet W=8 L=1 carrying 10 uA
*   VBPC  gate of the pfet cascode (W=8 L=0.5)
* A consumer draws k x 10 uA with k parallel unit devices.
* EN low: VBN, VBNC to VSSA, VBP, VBPC to VDDA, every reference branch cut, IBIAS parked
* at VDDA with its diode disconnected (design review F5). FASTCHG, gated with EN here,
* makes the VBP branch four times stronger at the same current density (doc/failures.md).
* See sulpipe design description, section Blocks and ports, Bias and ladder.
.subckt sulpipe_bias VDDA VSSA IBIAS EN FASTCHG VBN VBNC VBP VBPC
* ---- EN and FASTCHG receivers (VDDD-swing inputs) ------------------------
* First inverters use a long pfet so that a 1.6 V input under a 1.9 V VDDA
* leaks little through it (design review F12).
XME1P enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1
XME1N enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME2P ena enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XME2N ena enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* fcb = NAND(FASTCHG, ena); fc = its inverse: FASTCHG gated with EN.
XMF1P fcb FASTCHG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMF2P fcb ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMF1N fcb FASTCHG fcn VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMF2N fcn ena VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMF3P fc fcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XMF3N fc fcb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- IBIAS input: park switch and diode --------------------------------
* Park: pfet from the pin to VDDA, on while EN is low (gate ena low).
XMPK IBIAS ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25
* Series switch to the diode, on while EN is high; W=4 keeps its drop at
* 20 uA under 20 mV so the pin stays in the source's compliance.
XMSW IBIAS ena VBN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15
* The diode: two unit devices (2 x W=4 L=1) at 20 uA = the 10 uA unit's
* current density, so VBN is the unit gate voltage. Separate instances.
XMD1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1
XMD2 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1
* VBN is the diode node; while EN is low the switch is open and XMPD1
* holds VBN at VSSA.
* Pull-downs while EN is low.
XMPD1 VBN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPD2 VBNC enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPU1 VBP ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMPU2 VBPC ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25
* ---- VBNC: nfet cascode gate = Vgs(unit at 10 uA) + a saturation margin.
* A 10 uA pfet-mirror current into a diode of W=1 L=1 (a quarter of the
* unit's W/L) gives Vgs + Vov: the cascode then leaves the unit device
* about one overdrive (~0.1-0.15 V) above its saturation voltage.
XMNC1 VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1
XMPM1 VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1
* ---- VBP: the pfet unit diode (W=8 L=1) fed 10 uA by an nfet unit from
* VBN. The feeders of VBP, VBNC and VBPC are not cascoded: a cascoded
* feeder biased from another derived line could hold both lines off at
* start-up; with L=1 the VDS difference costs a few % of the unit current.
XMPDB VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1
XMN1 VBP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1
* FASTCHG: three more units of feed current into VBP ...
XMFN1S VBP fc nf1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMFN1 nf1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=1
* ... and three more unit diodes (W=24 L=1) switched in at their sources by
* a pfet (W=8: ~10 mV at 30 uA), so VBP stays at the unit's Vsg.
XMFD1S pfd fcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25
XMFD1 VBP VBP pfd VDDA sky130_fd_pr__pfet_01v8 w=24 l=1
* ---- VBPC: pfet cascode gate = VDDA - (Vsg + Vov): 10 uA from an nfet
* unit into a pfet diode of W=2 L=1 (a quarter of the unit's W/L).
XMPC2 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1
XMN2 VBPC VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1
.ends sulpipe_bias
