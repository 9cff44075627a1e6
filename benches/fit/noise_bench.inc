* Noise fit surroundings (sulpipe design description, section Model): one copy of the stage under test
* held in its sampling state (X1) and one in its amplify state (X3, DAC at D = 0, loaded by the next
* stage held sampling, X4), every phase a DC level, the bias lines as the residue bench makes them.
* .noise from 1 MHz to 100 GHz (the default sparse solver: KLU breaks .noise):
*   noise_sample_v2: the sampled differential voltage, (v(BSP)+v(BFP))/2 - v(SP) - [the same on the N
*     side], the charge that Cs = Cf keep when PSE opens, as a voltage at the stage input (kT/C of
*     the switches and capacitors);
*   noise_amp_v2: the differential output while amplifying (the opamp and the switches in the loop);
*     divided by the stage gain squared it is referred to the stage input. The summing nodes, which
*     float at DC while amplifying, are held at VCM by 1 Tohm (corner ~0.4 Hz, outside the band).
VDD vdd 0 {vdd}
VREFPS refps 0 1.15
RREFP refps vrefp 50
VREFNS refns 0 0.65
RREFN refns vrefn 50
VCMS cms 0 dc 0.9 ac 1
RCM cms vcm 50
VIPS ips 0 0.9
VINS ins 0 0.9
RIP ips vinp 100
RIN ins vinn 100
VHI hi 0 {vdd}
VLO lo 0 0
IBN vdd vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
IBNC vdd vbnc 10u
XDNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
IBP vbp 0 10u
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
IBPC vbpc 0 10u
XDPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
ESAMP nsamp 0 vol='(v(x1.bsp)+v(x1.bfp))/2 - v(x1.sp) - (v(x1.bsn)+v(x1.bfn))/2 + v(x1.sn)'
RSP x3.sp vcm 1e12
RSN x3.sn vcm 1e12
.control
op
noise v(nsamp) vcms dec 20 1e6 1e11
setplot noise2
let ns2 = onoise_total^2
echo "noise_sample_v2 = $&ns2"
setplot const
noise v(o3p,o3n) vcms dec 20 1e6 1e11
setplot noise4
let na2 = onoise_total^2
echo "noise_amp_v2 = $&na2"
.endc
