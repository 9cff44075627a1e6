residue: stage-1 MDAC residue gain, each DAC state over the full residue swing
* sulpipe_mdac1 drives sulpipe_mdac2, which samples it as in the converter (its load).
* References VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V, each through 50 ohm; inputs through 100 ohm.
* Phases at VDDA swing, 0.5 ns edges: stage 1 samples 0..45 ns (PSE falls at 44 ns), amplifies
* 50..95 ns; stage 2 the other way round (its DAC at D=0).
* For each state D = -1, 0, +1 forced in turn, 7 inputs put the residue at -0.45..+0.45 V
* differential, one conversion a 100 ns period (period 0 warms up at D=0); the residue is read
* at 94.5 ns of each period, just before PA falls, and the slope of residue against the input
* source's differential voltage is fitted by least squares per state.
* gain_n, gain_z, gain_p: the slopes for D = -1, 0, +1; gain: the one farthest from 2.
* offset_z_mv: the D=0 fit's residue at zero input, divided by 2 (input-referred).
* Bias: ideal 10 uA into diode-connected unit devices (bench only; sulpipe_bias later).
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_mdac2.spice
VDD vdd 0 {vdd}
VREFPS refps 0 1.15
RREFP refps vrefp 50
VREFNS refns 0 0.65
RREFN refns vrefn 50
VCMS cms 0 0.9
RCM cms vcm 50
VIPS ips 0 pwl(0n 0.900000 96n 0.900000 96.5n 0.662500 196n 0.662500 196.5n 0.700000 296n 0.700000 296.5n 0.737500 396n 0.737500 396.5n 0.775000 496n 0.775000 496.5n 0.812500 596n 0.812500 596.5n 0.850000 696n 0.850000 696.5n 0.887500 796n 0.887500 796.5n 0.787500 896n 0.787500 896.5n 0.825000 996n 0.825000 996.5n 0.862500 1096n 0.862500 1096.5n 0.900000 1196n 0.900000 1196.5n 0.937500 1296n 0.937500 1296.5n 0.975000 1396n 0.975000 1396.5n 1.012500 1496n 1.012500 1496.5n 0.912500 1596n 0.912500 1596.5n 0.950000 1696n 0.950000 1696.5n 0.987500 1796n 0.987500 1796.5n 1.025000 1896n 1.025000 1896.5n 1.062500 1996n 1.062500 1996.5n 1.100000 2096n 1.100000 2096.5n 1.137500)
RIP ips vinp 100
VINS ins 0 pwl(0n 0.900000 96n 0.900000 96.5n 1.137500 196n 1.137500 196.5n 1.100000 296n 1.100000 296.5n 1.062500 396n 1.062500 396.5n 1.025000 496n 1.025000 496.5n 0.987500 596n 0.987500 596.5n 0.950000 696n 0.950000 696.5n 0.912500 796n 0.912500 796.5n 1.012500 896n 1.012500 896.5n 0.975000 996n 0.975000 996.5n 0.937500 1096n 0.937500 1096.5n 0.900000 1196n 0.900000 1196.5n 0.862500 1296n 0.862500 1296.5n 0.825000 1396n 0.825000 1396.5n 0.787500 1496n 0.787500 1496.5n 0.887500 1596n 0.887500 1596.5n 0.850000 1696n 0.850000 1696.5n 0.812500 1796n 0.812500 1796.5n 0.775000 1896n 0.775000 1896.5n 0.737500 1996n 0.737500 1996.5n 0.700000 2096n 0.700000 2096.5n 0.662500)
RIN ins vinn 100
* ---- bias lines (the lead's sulpipe_bias conventions) ----
IBN vdd vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
IBNC vdd vbnc 10u
XDNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
IBP vbp 0 10u
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
IBPC vbpc 0 10u
XDPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* ---- phases ----
VPS1 ps1 0 pwl(0n {vdd} 45n {vdd} 45.5n 0 100n 0 100.5n {vdd} 145n {vdd} 145.5n 0 200n 0 200.5n {vdd} 245n {vdd} 245.5n 0 300n 0 300.5n {vdd} 345n {vdd} 345.5n 0 400n 0 400.5n {vdd} 445n {vdd} 445.5n 0 500n 0 500.5n {vdd} 545n {vdd} 545.5n 0 600n 0 600.5n {vdd} 645n {vdd} 645.5n 0 700n 0 700.5n {vdd} 745n {vdd} 745.5n 0 800n 0 800.5n {vdd} 845n {vdd} 845.5n 0 900n 0 900.5n {vdd} 945n {vdd} 945.5n 0 1000n 0 1000.5n {vdd} 1045n {vdd} 1045.5n 0 1100n 0 1100.5n {vdd} 1145n {vdd} 1145.5n 0 1200n 0 1200.5n {vdd} 1245n {vdd} 1245.5n 0 1300n 0 1300.5n {vdd} 1345n {vdd} 1345.5n 0 1400n 0 1400.5n {vdd} 1445n {vdd} 1445.5n 0 1500n 0 1500.5n {vdd} 1545n {vdd} 1545.5n 0 1600n 0 1600.5n {vdd} 1645n {vdd} 1645.5n 0 1700n 0 1700.5n {vdd} 1745n {vdd} 1745.5n 0 1800n 0 1800.5n {vdd} 1845n {vdd} 1845.5n 0 1900n 0 1900.5n {vdd} 1945n {vdd} 1945.5n 0 2000n 0 2000.5n {vdd} 2045n {vdd} 2045.5n 0 2100n 0 2100.5n {vdd} 2145n {vdd} 2145.5n 0)
VPS1B ps1b 0 pwl(0n 0 45n 0 45.5n {vdd} 100n {vdd} 100.5n 0 145n 0 145.5n {vdd} 200n {vdd} 200.5n 0 245n 0 245.5n {vdd} 300n {vdd} 300.5n 0 345n 0 345.5n {vdd} 400n {vdd} 400.5n 0 445n 0 445.5n {vdd} 500n {vdd} 500.5n 0 545n 0 545.5n {vdd} 600n {vdd} 600.5n 0 645n 0 645.5n {vdd} 700n {vdd} 700.5n 0 745n 0 745.5n {vdd} 800n {vdd} 800.5n 0 845n 0 845.5n {vdd} 900n {vdd} 900.5n 0 945n 0 945.5n {vdd} 1000n {vdd} 1000.5n 0 1045n 0 1045.5n {vdd} 1100n {vdd} 1100.5n 0 1145n 0 1145.5n {vdd} 1200n {vdd} 1200.5n 0 1245n 0 1245.5n {vdd} 1300n {vdd} 1300.5n 0 1345n 0 1345.5n {vdd} 1400n {vdd} 1400.5n 0 1445n 0 1445.5n {vdd} 1500n {vdd} 1500.5n 0 1545n 0 1545.5n {vdd} 1600n {vdd} 1600.5n 0 1645n 0 1645.5n {vdd} 1700n {vdd} 1700.5n 0 1745n 0 1745.5n {vdd} 1800n {vdd} 1800.5n 0 1845n 0 1845.5n {vdd} 1900n {vdd} 1900.5n 0 1945n 0 1945.5n {vdd} 2000n {vdd} 2000.5n 0 2045n 0 2045.5n {vdd} 2100n {vdd} 2100.5n 0 2145n 0 2145.5n {vdd})
VPSE1 pse1 0 pwl(0n {vdd} 44n {vdd} 44.5n 0 100n 0 100.5n {vdd} 144n {vdd} 144.5n 0 200n 0 200.5n {vdd} 244n {vdd} 244.5n 0 300n 0 300.5n {vdd} 344n {vdd} 344.5n 0 400n 0 400.5n {vdd} 444n {vdd} 444.5n 0 500n 0 500.5n {vdd} 544n {vdd} 544.5n 0 600n 0 600.5n {vdd} 644n {vdd} 644.5n 0 700n 0 700.5n {vdd} 744n {vdd} 744.5n 0 800n 0 800.5n {vdd} 844n {vdd} 844.5n 0 900n 0 900.5n {vdd} 944n {vdd} 944.5n 0 1000n 0 1000.5n {vdd} 1044n {vdd} 1044.5n 0 1100n 0 1100.5n {vdd} 1144n {vdd} 1144.5n 0 1200n 0 1200.5n {vdd} 1244n {vdd} 1244.5n 0 1300n 0 1300.5n {vdd} 1344n {vdd} 1344.5n 0 1400n 0 1400.5n {vdd} 1444n {vdd} 1444.5n 0 1500n 0 1500.5n {vdd} 1544n {vdd} 1544.5n 0 1600n 0 1600.5n {vdd} 1644n {vdd} 1644.5n 0 1700n 0 1700.5n {vdd} 1744n {vdd} 1744.5n 0 1800n 0 1800.5n {vdd} 1844n {vdd} 1844.5n 0 1900n 0 1900.5n {vdd} 1944n {vdd} 1944.5n 0 2000n 0 2000.5n {vdd} 2044n {vdd} 2044.5n 0 2100n 0 2100.5n {vdd} 2144n {vdd} 2144.5n 0)
VPSE1B pse1b 0 pwl(0n 0 44n 0 44.5n {vdd} 100n {vdd} 100.5n 0 144n 0 144.5n {vdd} 200n {vdd} 200.5n 0 244n 0 244.5n {vdd} 300n {vdd} 300.5n 0 344n 0 344.5n {vdd} 400n {vdd} 400.5n 0 444n 0 444.5n {vdd} 500n {vdd} 500.5n 0 544n 0 544.5n {vdd} 600n {vdd} 600.5n 0 644n 0 644.5n {vdd} 700n {vdd} 700.5n 0 744n 0 744.5n {vdd} 800n {vdd} 800.5n 0 844n 0 844.5n {vdd} 900n {vdd} 900.5n 0 944n 0 944.5n {vdd} 1000n {vdd} 1000.5n 0 1044n 0 1044.5n {vdd} 1100n {vdd} 1100.5n 0 1144n 0 1144.5n {vdd} 1200n {vdd} 1200.5n 0 1244n 0 1244.5n {vdd} 1300n {vdd} 1300.5n 0 1344n 0 1344.5n {vdd} 1400n {vdd} 1400.5n 0 1444n 0 1444.5n {vdd} 1500n {vdd} 1500.5n 0 1544n 0 1544.5n {vdd} 1600n {vdd} 1600.5n 0 1644n 0 1644.5n {vdd} 1700n {vdd} 1700.5n 0 1744n 0 1744.5n {vdd} 1800n {vdd} 1800.5n 0 1844n 0 1844.5n {vdd} 1900n {vdd} 1900.5n 0 1944n 0 1944.5n {vdd} 2000n {vdd} 2000.5n 0 2044n 0 2044.5n {vdd} 2100n {vdd} 2100.5n 0 2144n 0 2144.5n {vdd})
VPA1 pa1 0 pwl(0n 0 50n 0 50.5n {vdd} 95n {vdd} 95.5n 0 150n 0 150.5n {vdd} 195n {vdd} 195.5n 0 250n 0 250.5n {vdd} 295n {vdd} 295.5n 0 350n 0 350.5n {vdd} 395n {vdd} 395.5n 0 450n 0 450.5n {vdd} 495n {vdd} 495.5n 0 550n 0 550.5n {vdd} 595n {vdd} 595.5n 0 650n 0 650.5n {vdd} 695n {vdd} 695.5n 0 750n 0 750.5n {vdd} 795n {vdd} 795.5n 0 850n 0 850.5n {vdd} 895n {vdd} 895.5n 0 950n 0 950.5n {vdd} 995n {vdd} 995.5n 0 1050n 0 1050.5n {vdd} 1095n {vdd} 1095.5n 0 1150n 0 1150.5n {vdd} 1195n {vdd} 1195.5n 0 1250n 0 1250.5n {vdd} 1295n {vdd} 1295.5n 0 1350n 0 1350.5n {vdd} 1395n {vdd} 1395.5n 0 1450n 0 1450.5n {vdd} 1495n {vdd} 1495.5n 0 1550n 0 1550.5n {vdd} 1595n {vdd} 1595.5n 0 1650n 0 1650.5n {vdd} 1695n {vdd} 1695.5n 0 1750n 0 1750.5n {vdd} 1795n {vdd} 1795.5n 0 1850n 0 1850.5n {vdd} 1895n {vdd} 1895.5n 0 1950n 0 1950.5n {vdd} 1995n {vdd} 1995.5n 0 2050n 0 2050.5n {vdd} 2095n {vdd} 2095.5n 0 2150n 0 2150.5n {vdd} 2195n {vdd} 2195.5n 0)
VPA1B pa1b 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 95n 0 95.5n {vdd} 150n {vdd} 150.5n 0 195n 0 195.5n {vdd} 250n {vdd} 250.5n 0 295n 0 295.5n {vdd} 350n {vdd} 350.5n 0 395n 0 395.5n {vdd} 450n {vdd} 450.5n 0 495n 0 495.5n {vdd} 550n {vdd} 550.5n 0 595n 0 595.5n {vdd} 650n {vdd} 650.5n 0 695n 0 695.5n {vdd} 750n {vdd} 750.5n 0 795n 0 795.5n {vdd} 850n {vdd} 850.5n 0 895n 0 895.5n {vdd} 950n {vdd} 950.5n 0 995n 0 995.5n {vdd} 1050n {vdd} 1050.5n 0 1095n 0 1095.5n {vdd} 1150n {vdd} 1150.5n 0 1195n 0 1195.5n {vdd} 1250n {vdd} 1250.5n 0 1295n 0 1295.5n {vdd} 1350n {vdd} 1350.5n 0 1395n 0 1395.5n {vdd} 1450n {vdd} 1450.5n 0 1495n 0 1495.5n {vdd} 1550n {vdd} 1550.5n 0 1595n 0 1595.5n {vdd} 1650n {vdd} 1650.5n 0 1695n 0 1695.5n {vdd} 1750n {vdd} 1750.5n 0 1795n 0 1795.5n {vdd} 1850n {vdd} 1850.5n 0 1895n 0 1895.5n {vdd} 1950n {vdd} 1950.5n 0 1995n 0 1995.5n {vdd} 2050n {vdd} 2050.5n 0 2095n 0 2095.5n {vdd} 2150n {vdd} 2150.5n 0 2195n 0 2195.5n {vdd})
VDP1 dp1 0 pwl(0n 0 1550n 0 1550.5n {vdd} 1595n {vdd} 1595.5n 0 1650n 0 1650.5n {vdd} 1695n {vdd} 1695.5n 0 1750n 0 1750.5n {vdd} 1795n {vdd} 1795.5n 0 1850n 0 1850.5n {vdd} 1895n {vdd} 1895.5n 0 1950n 0 1950.5n {vdd} 1995n {vdd} 1995.5n 0 2050n 0 2050.5n {vdd} 2095n {vdd} 2095.5n 0 2150n 0 2150.5n {vdd} 2195n {vdd} 2195.5n 0)
VDP1B dp1b 0 pwl(0n {vdd} 1550n {vdd} 1550.5n 0 1595n 0 1595.5n {vdd} 1650n {vdd} 1650.5n 0 1695n 0 1695.5n {vdd} 1750n {vdd} 1750.5n 0 1795n 0 1795.5n {vdd} 1850n {vdd} 1850.5n 0 1895n 0 1895.5n {vdd} 1950n {vdd} 1950.5n 0 1995n 0 1995.5n {vdd} 2050n {vdd} 2050.5n 0 2095n 0 2095.5n {vdd} 2150n {vdd} 2150.5n 0 2195n 0 2195.5n {vdd})
VDZ1 dz1 0 pwl(0n 0 50n 0 50.5n {vdd} 95n {vdd} 95.5n 0 850n 0 850.5n {vdd} 895n {vdd} 895.5n 0 950n 0 950.5n {vdd} 995n {vdd} 995.5n 0 1050n 0 1050.5n {vdd} 1095n {vdd} 1095.5n 0 1150n 0 1150.5n {vdd} 1195n {vdd} 1195.5n 0 1250n 0 1250.5n {vdd} 1295n {vdd} 1295.5n 0 1350n 0 1350.5n {vdd} 1395n {vdd} 1395.5n 0 1450n 0 1450.5n {vdd} 1495n {vdd} 1495.5n 0)
VDZ1B dz1b 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 95n 0 95.5n {vdd} 850n {vdd} 850.5n 0 895n 0 895.5n {vdd} 950n {vdd} 950.5n 0 995n 0 995.5n {vdd} 1050n {vdd} 1050.5n 0 1095n 0 1095.5n {vdd} 1150n {vdd} 1150.5n 0 1195n 0 1195.5n {vdd} 1250n {vdd} 1250.5n 0 1295n 0 1295.5n {vdd} 1350n {vdd} 1350.5n 0 1395n 0 1395.5n {vdd} 1450n {vdd} 1450.5n 0 1495n 0 1495.5n {vdd})
VDN1 dn1 0 pwl(0n 0 150n 0 150.5n {vdd} 195n {vdd} 195.5n 0 250n 0 250.5n {vdd} 295n {vdd} 295.5n 0 350n 0 350.5n {vdd} 395n {vdd} 395.5n 0 450n 0 450.5n {vdd} 495n {vdd} 495.5n 0 550n 0 550.5n {vdd} 595n {vdd} 595.5n 0 650n 0 650.5n {vdd} 695n {vdd} 695.5n 0 750n 0 750.5n {vdd} 795n {vdd} 795.5n 0)
VDN1B dn1b 0 pwl(0n {vdd} 150n {vdd} 150.5n 0 195n 0 195.5n {vdd} 250n {vdd} 250.5n 0 295n 0 295.5n {vdd} 350n {vdd} 350.5n 0 395n 0 395.5n {vdd} 450n {vdd} 450.5n 0 495n 0 495.5n {vdd} 550n {vdd} 550.5n 0 595n 0 595.5n {vdd} 650n {vdd} 650.5n 0 695n 0 695.5n {vdd} 750n {vdd} 750.5n 0 795n 0 795.5n {vdd})
VPS2 ps2 0 pwl(0n {vdd} 45n {vdd} 45.5n 0 50n 0 50.5n {vdd} 95n {vdd} 95.5n 0 150n 0 150.5n {vdd} 195n {vdd} 195.5n 0 250n 0 250.5n {vdd} 295n {vdd} 295.5n 0 350n 0 350.5n {vdd} 395n {vdd} 395.5n 0 450n 0 450.5n {vdd} 495n {vdd} 495.5n 0 550n 0 550.5n {vdd} 595n {vdd} 595.5n 0 650n 0 650.5n {vdd} 695n {vdd} 695.5n 0 750n 0 750.5n {vdd} 795n {vdd} 795.5n 0 850n 0 850.5n {vdd} 895n {vdd} 895.5n 0 950n 0 950.5n {vdd} 995n {vdd} 995.5n 0 1050n 0 1050.5n {vdd} 1095n {vdd} 1095.5n 0 1150n 0 1150.5n {vdd} 1195n {vdd} 1195.5n 0 1250n 0 1250.5n {vdd} 1295n {vdd} 1295.5n 0 1350n 0 1350.5n {vdd} 1395n {vdd} 1395.5n 0 1450n 0 1450.5n {vdd} 1495n {vdd} 1495.5n 0 1550n 0 1550.5n {vdd} 1595n {vdd} 1595.5n 0 1650n 0 1650.5n {vdd} 1695n {vdd} 1695.5n 0 1750n 0 1750.5n {vdd} 1795n {vdd} 1795.5n 0 1850n 0 1850.5n {vdd} 1895n {vdd} 1895.5n 0 1950n 0 1950.5n {vdd} 1995n {vdd} 1995.5n 0 2050n 0 2050.5n {vdd} 2095n {vdd} 2095.5n 0 2150n 0 2150.5n {vdd} 2195n {vdd} 2195.5n 0)
VPS2B ps2b 0 pwl(0n 0 45n 0 45.5n {vdd} 50n {vdd} 50.5n 0 95n 0 95.5n {vdd} 150n {vdd} 150.5n 0 195n 0 195.5n {vdd} 250n {vdd} 250.5n 0 295n 0 295.5n {vdd} 350n {vdd} 350.5n 0 395n 0 395.5n {vdd} 450n {vdd} 450.5n 0 495n 0 495.5n {vdd} 550n {vdd} 550.5n 0 595n 0 595.5n {vdd} 650n {vdd} 650.5n 0 695n 0 695.5n {vdd} 750n {vdd} 750.5n 0 795n 0 795.5n {vdd} 850n {vdd} 850.5n 0 895n 0 895.5n {vdd} 950n {vdd} 950.5n 0 995n 0 995.5n {vdd} 1050n {vdd} 1050.5n 0 1095n 0 1095.5n {vdd} 1150n {vdd} 1150.5n 0 1195n 0 1195.5n {vdd} 1250n {vdd} 1250.5n 0 1295n 0 1295.5n {vdd} 1350n {vdd} 1350.5n 0 1395n 0 1395.5n {vdd} 1450n {vdd} 1450.5n 0 1495n 0 1495.5n {vdd} 1550n {vdd} 1550.5n 0 1595n 0 1595.5n {vdd} 1650n {vdd} 1650.5n 0 1695n 0 1695.5n {vdd} 1750n {vdd} 1750.5n 0 1795n 0 1795.5n {vdd} 1850n {vdd} 1850.5n 0 1895n 0 1895.5n {vdd} 1950n {vdd} 1950.5n 0 1995n 0 1995.5n {vdd} 2050n {vdd} 2050.5n 0 2095n 0 2095.5n {vdd} 2150n {vdd} 2150.5n 0 2195n 0 2195.5n {vdd})
VPSE2 pse2 0 pwl(0n {vdd} 44n {vdd} 44.5n 0 50n 0 50.5n {vdd} 94n {vdd} 94.5n 0 150n 0 150.5n {vdd} 194n {vdd} 194.5n 0 250n 0 250.5n {vdd} 294n {vdd} 294.5n 0 350n 0 350.5n {vdd} 394n {vdd} 394.5n 0 450n 0 450.5n {vdd} 494n {vdd} 494.5n 0 550n 0 550.5n {vdd} 594n {vdd} 594.5n 0 650n 0 650.5n {vdd} 694n {vdd} 694.5n 0 750n 0 750.5n {vdd} 794n {vdd} 794.5n 0 850n 0 850.5n {vdd} 894n {vdd} 894.5n 0 950n 0 950.5n {vdd} 994n {vdd} 994.5n 0 1050n 0 1050.5n {vdd} 1094n {vdd} 1094.5n 0 1150n 0 1150.5n {vdd} 1194n {vdd} 1194.5n 0 1250n 0 1250.5n {vdd} 1294n {vdd} 1294.5n 0 1350n 0 1350.5n {vdd} 1394n {vdd} 1394.5n 0 1450n 0 1450.5n {vdd} 1494n {vdd} 1494.5n 0 1550n 0 1550.5n {vdd} 1594n {vdd} 1594.5n 0 1650n 0 1650.5n {vdd} 1694n {vdd} 1694.5n 0 1750n 0 1750.5n {vdd} 1794n {vdd} 1794.5n 0 1850n 0 1850.5n {vdd} 1894n {vdd} 1894.5n 0 1950n 0 1950.5n {vdd} 1994n {vdd} 1994.5n 0 2050n 0 2050.5n {vdd} 2094n {vdd} 2094.5n 0 2150n 0 2150.5n {vdd} 2194n {vdd} 2194.5n 0)
VPSE2B pse2b 0 pwl(0n 0 44n 0 44.5n {vdd} 50n {vdd} 50.5n 0 94n 0 94.5n {vdd} 150n {vdd} 150.5n 0 194n 0 194.5n {vdd} 250n {vdd} 250.5n 0 294n 0 294.5n {vdd} 350n {vdd} 350.5n 0 394n 0 394.5n {vdd} 450n {vdd} 450.5n 0 494n 0 494.5n {vdd} 550n {vdd} 550.5n 0 594n 0 594.5n {vdd} 650n {vdd} 650.5n 0 694n 0 694.5n {vdd} 750n {vdd} 750.5n 0 794n 0 794.5n {vdd} 850n {vdd} 850.5n 0 894n 0 894.5n {vdd} 950n {vdd} 950.5n 0 994n 0 994.5n {vdd} 1050n {vdd} 1050.5n 0 1094n 0 1094.5n {vdd} 1150n {vdd} 1150.5n 0 1194n 0 1194.5n {vdd} 1250n {vdd} 1250.5n 0 1294n 0 1294.5n {vdd} 1350n {vdd} 1350.5n 0 1394n 0 1394.5n {vdd} 1450n {vdd} 1450.5n 0 1494n 0 1494.5n {vdd} 1550n {vdd} 1550.5n 0 1594n 0 1594.5n {vdd} 1650n {vdd} 1650.5n 0 1694n 0 1694.5n {vdd} 1750n {vdd} 1750.5n 0 1794n 0 1794.5n {vdd} 1850n {vdd} 1850.5n 0 1894n 0 1894.5n {vdd} 1950n {vdd} 1950.5n 0 1994n 0 1994.5n {vdd} 2050n {vdd} 2050.5n 0 2094n 0 2094.5n {vdd} 2150n {vdd} 2150.5n 0 2194n 0 2194.5n {vdd})
VPA2 pa2 0 pwl(0n 0 100n 0 100.5n {vdd} 145n {vdd} 145.5n 0 200n 0 200.5n {vdd} 245n {vdd} 245.5n 0 300n 0 300.5n {vdd} 345n {vdd} 345.5n 0 400n 0 400.5n {vdd} 445n {vdd} 445.5n 0 500n 0 500.5n {vdd} 545n {vdd} 545.5n 0 600n 0 600.5n {vdd} 645n {vdd} 645.5n 0 700n 0 700.5n {vdd} 745n {vdd} 745.5n 0 800n 0 800.5n {vdd} 845n {vdd} 845.5n 0 900n 0 900.5n {vdd} 945n {vdd} 945.5n 0 1000n 0 1000.5n {vdd} 1045n {vdd} 1045.5n 0 1100n 0 1100.5n {vdd} 1145n {vdd} 1145.5n 0 1200n 0 1200.5n {vdd} 1245n {vdd} 1245.5n 0 1300n 0 1300.5n {vdd} 1345n {vdd} 1345.5n 0 1400n 0 1400.5n {vdd} 1445n {vdd} 1445.5n 0 1500n 0 1500.5n {vdd} 1545n {vdd} 1545.5n 0 1600n 0 1600.5n {vdd} 1645n {vdd} 1645.5n 0 1700n 0 1700.5n {vdd} 1745n {vdd} 1745.5n 0 1800n 0 1800.5n {vdd} 1845n {vdd} 1845.5n 0 1900n 0 1900.5n {vdd} 1945n {vdd} 1945.5n 0 2000n 0 2000.5n {vdd} 2045n {vdd} 2045.5n 0 2100n 0 2100.5n {vdd} 2145n {vdd} 2145.5n 0)
VPA2B pa2b 0 pwl(0n {vdd} 100n {vdd} 100.5n 0 145n 0 145.5n {vdd} 200n {vdd} 200.5n 0 245n 0 245.5n {vdd} 300n {vdd} 300.5n 0 345n 0 345.5n {vdd} 400n {vdd} 400.5n 0 445n 0 445.5n {vdd} 500n {vdd} 500.5n 0 545n 0 545.5n {vdd} 600n {vdd} 600.5n 0 645n 0 645.5n {vdd} 700n {vdd} 700.5n 0 745n 0 745.5n {vdd} 800n {vdd} 800.5n 0 845n 0 845.5n {vdd} 900n {vdd} 900.5n 0 945n 0 945.5n {vdd} 1000n {vdd} 1000.5n 0 1045n 0 1045.5n {vdd} 1100n {vdd} 1100.5n 0 1145n 0 1145.5n {vdd} 1200n {vdd} 1200.5n 0 1245n 0 1245.5n {vdd} 1300n {vdd} 1300.5n 0 1345n 0 1345.5n {vdd} 1400n {vdd} 1400.5n 0 1445n 0 1445.5n {vdd} 1500n {vdd} 1500.5n 0 1545n 0 1545.5n {vdd} 1600n {vdd} 1600.5n 0 1645n 0 1645.5n {vdd} 1700n {vdd} 1700.5n 0 1745n 0 1745.5n {vdd} 1800n {vdd} 1800.5n 0 1845n 0 1845.5n {vdd} 1900n {vdd} 1900.5n 0 1945n 0 1945.5n {vdd} 2000n {vdd} 2000.5n 0 2045n 0 2045.5n {vdd} 2100n {vdd} 2100.5n 0 2145n 0 2145.5n {vdd})
VDZ2 dz2 0 pwl(0n 0 100n 0 100.5n {vdd} 145n {vdd} 145.5n 0 200n 0 200.5n {vdd} 245n {vdd} 245.5n 0 300n 0 300.5n {vdd} 345n {vdd} 345.5n 0 400n 0 400.5n {vdd} 445n {vdd} 445.5n 0 500n 0 500.5n {vdd} 545n {vdd} 545.5n 0 600n 0 600.5n {vdd} 645n {vdd} 645.5n 0 700n 0 700.5n {vdd} 745n {vdd} 745.5n 0 800n 0 800.5n {vdd} 845n {vdd} 845.5n 0 900n 0 900.5n {vdd} 945n {vdd} 945.5n 0 1000n 0 1000.5n {vdd} 1045n {vdd} 1045.5n 0 1100n 0 1100.5n {vdd} 1145n {vdd} 1145.5n 0 1200n 0 1200.5n {vdd} 1245n {vdd} 1245.5n 0 1300n 0 1300.5n {vdd} 1345n {vdd} 1345.5n 0 1400n 0 1400.5n {vdd} 1445n {vdd} 1445.5n 0 1500n 0 1500.5n {vdd} 1545n {vdd} 1545.5n 0 1600n 0 1600.5n {vdd} 1645n {vdd} 1645.5n 0 1700n 0 1700.5n {vdd} 1745n {vdd} 1745.5n 0 1800n 0 1800.5n {vdd} 1845n {vdd} 1845.5n 0 1900n 0 1900.5n {vdd} 1945n {vdd} 1945.5n 0 2000n 0 2000.5n {vdd} 2045n {vdd} 2045.5n 0 2100n 0 2100.5n {vdd} 2145n {vdd} 2145.5n 0)
VDZ2B dz2b 0 pwl(0n {vdd} 100n {vdd} 100.5n 0 145n 0 145.5n {vdd} 200n {vdd} 200.5n 0 245n 0 245.5n {vdd} 300n {vdd} 300.5n 0 345n 0 345.5n {vdd} 400n {vdd} 400.5n 0 445n 0 445.5n {vdd} 500n {vdd} 500.5n 0 545n 0 545.5n {vdd} 600n {vdd} 600.5n 0 645n 0 645.5n {vdd} 700n {vdd} 700.5n 0 745n 0 745.5n {vdd} 800n {vdd} 800.5n 0 845n 0 845.5n {vdd} 900n {vdd} 900.5n 0 945n 0 945.5n {vdd} 1000n {vdd} 1000.5n 0 1045n 0 1045.5n {vdd} 1100n {vdd} 1100.5n 0 1145n 0 1145.5n {vdd} 1200n {vdd} 1200.5n 0 1245n 0 1245.5n {vdd} 1300n {vdd} 1300.5n 0 1345n 0 1345.5n {vdd} 1400n {vdd} 1400.5n 0 1445n 0 1445.5n {vdd} 1500n {vdd} 1500.5n 0 1545n 0 1545.5n {vdd} 1600n {vdd} 1600.5n 0 1645n 0 1645.5n {vdd} 1700n {vdd} 1700.5n 0 1745n 0 1745.5n {vdd} 1800n {vdd} 1800.5n 0 1845n 0 1845.5n {vdd} 1900n {vdd} 1900.5n 0 1945n 0 1945.5n {vdd} 2000n {vdd} 2000.5n 0 2045n 0 2045.5n {vdd} 2100n {vdd} 2100.5n 0 2145n 0 2145.5n {vdd})
VDP2 dp2 0 0
VDP2B dp2b 0 {vdd}
VDN2 dn2 0 0
VDN2B dn2b 0 {vdd}
* ---- the stage under test and its load ----
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac1
X2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm ps2 ps2b pse2 pse2b pa2 pa2b dp2 dp2b dz2 dz2b dn2 dn2b vbn vbnc vbp vbpc sulpipe_mdac2
.control
pre_set noaskquit
save v(o1p) v(o1n)
tran 0.1n 2200n
let vd = v(o1p)-v(o1n)
let xin = vector(21)
let xin[0] = -0.475000
let xin[1] = -0.400000
let xin[2] = -0.325000
let xin[3] = -0.250000
let xin[4] = -0.175000
let xin[5] = -0.100000
let xin[6] = -0.025000
let xin[7] = -0.225000
let xin[8] = -0.150000
let xin[9] = -0.075000
let xin[10] = -0.000000
let xin[11] = 0.075000
let xin[12] = 0.150000
let xin[13] = 0.225000
let xin[14] = 0.025000
let xin[15] = 0.100000
let xin[16] = 0.175000
let xin[17] = 0.250000
let xin[18] = 0.325000
let xin[19] = 0.400000
let xin[20] = 0.475000
let y = vector(21)
let n = 0
repeat 21
  let tt = (n+1)*100e-9 + 94.5e-9
  meas tran rr find vd at=$&tt
  let y[$&n] = rr
  let n = n + 1
end
let xs = xin[0,6]
let ys = y[0,6]
let gn = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
let xs = xin[7,13]
let ys = y[7,13]
let gz = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
let oz = 1000*(mean(ys) - gz*mean(xs))/2
let xs = xin[14,20]
let ys = y[14,20]
let gp = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
let gw = gn
if abs(gz-2) > abs(gw-2)
  let gw = gz
end
if abs(gp-2) > abs(gw-2)
  let gw = gp
end
echo "gain_n = $&gn"
echo "gain_z = $&gz"
echo "gain_p = $&gp"
echo "gain = $&gw"
echo "offset_z_mv = $&oz"
.endc
.end
