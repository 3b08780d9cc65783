* mirrorchop power-down current, node levels and a second wake-up
* =============================================================================
* powerdown.sp  AVDD current in power-down, nodes against the rails, two wakes
* =============================================================================
* PD is high from the start, falls just after the 70 us clock edge, rises
* again at 250.1 us while the loop chops and falls once more just after the
* 290 us edge. The current is taken in the first power-down, the nodes over
* the whole record from 20 us, and the second wake as in the wake bench.

.include spice/mirrorchop.spice
.include benches/lib/bench.spice

* supplies and a 1 mV bridge
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vimbalance vd 0 1m
xbridge AVDD 0 INP INN vd bridge

* clock running, PD through 1 kOhm
vclock clock_source 0 pulse(0 {dvdd} 10u 5n 5n 9.995u 20u)
rclock clock_source CHOP_CLK 1k
vpd pd_source 0 pwl(0 {dvdd} 70.1u {dvdd} 70.101u 0 250.1u 0 250.101u {dvdd}
+ 290.1u {dvdd} 290.101u 0)
rpd pd_source PD 1k

* macro and its loads
xdut AVDD DVDD 0 INP INN OUTP OUTN CHOP_CLK PD READY mirrorchop
cloadp OUTP  0 5p
cloadn OUTN  0 5p
cready READY 0 1p

* Nodes against the rails. signoff renames the inner nets of a drawn cell only
* where the deck places it at its top level, so the stage-1 nodes of the core
* inside the macro carry the flattened names of its extracted netlist, and a
* --schematic run cannot find them. The boosted nodes of the choppers sit
* above AVDD by design and are judged terminal by terminal in the chopper
* stress bench.
.control
set wr_singlescale
set wr_vecnames
save i(vavdd) v(AVDD) v(PD) v(DVDD) v(OUTP) v(OUTN)
+ v(xdut.xanalog.xcore.xstage1_tail) v(xdut.xanalog.xcore.xstage1_dp)
+ v(xdut.xanalog.xcore.xstage1_dn) v(xdut.xanalog.xcore.xstage1_up)
+ v(xdut.xanalog.xcore.xstage1_un) v(xdut.xanalog.xcore.xstage1_qp)
+ v(xdut.xanalog.xcore.xstage1_qn) v(xdut.xanalog.xcore.xstage1_sp)
+ v(xdut.xanalog.xcore.xstage1_sn) v(xdut.xanalog.xcore.xstage1_fp)
+ v(xdut.xanalog.xcore.xstage1_fn) v(xdut.xanalog.vgp) v(xdut.xanalog.vgn)
+ v(xdut.xanalog.cip) v(xdut.xanalog.cin) v(xdut.xanalog.cfp) v(xdut.xanalog.cfn)
+ v(xdut.xanalog.o1p) v(xdut.xanalog.o1n) v(xdut.xanalog.vcmfb) v(xdut.xanalog.vcmi)
+ v(xdut.xanalog.vbp) v(xdut.xanalog.vbn) v(xdut.xanalog.vbpc) v(xdut.xanalog.vbnc)
+ v(xdut.xanalog.vcmo) v(xdut.xanalog.xbias.rtop) v(xdut.xanalog.xbias.rbot)
+ v(xdut.xanalog.xbias.sup) v(xdut.xanalog.xbias.suen) v(xdut.xanalog.xbias.vbnr)
+ v(xdut.xanalog.xbias.cn) v(xdut.xanalog.xbias.nref) v(xdut.xanalog.xbias.dtop)
+ v(xdut.xanalog.xloop.xcmfb.sa1) v(xdut.xanalog.xloop.xcmfb.sa2)
+ v(xdut.xanalog.xloop.xcmfb.sb1) v(xdut.xanalog.xloop.xcmfb.sb2)
+ v(xdut.xanalog.xloop.xcmfb.x) v(xdut.xanalog.xloop.xcmfb.y)
+ v(xdut.xanalog.xloop.xstage2.zp) v(xdut.xanalog.xloop.xstage2.zn)
+ v(xdut.xanalog.xloop.xvgbias.tail) v(xdut.xanalog.xloop.xvgbias.wellp)
+ v(xdut.xanalog.xloop.xvgbias.welln)
tran 20n 650u
wrdata powerdown.txt i(vavdd) v(OUTP,OUTN) v(PD) v(DVDD)
wrdata powerdown_nodes.txt v(AVDD)
+ v(xdut.xanalog.xcore.xstage1_tail) v(xdut.xanalog.xcore.xstage1_dp)
+ v(xdut.xanalog.xcore.xstage1_dn) v(xdut.xanalog.xcore.xstage1_up)
+ v(xdut.xanalog.xcore.xstage1_un) v(xdut.xanalog.xcore.xstage1_qp)
+ v(xdut.xanalog.xcore.xstage1_qn) v(xdut.xanalog.xcore.xstage1_sp)
+ v(xdut.xanalog.xcore.xstage1_sn) v(xdut.xanalog.xcore.xstage1_fp)
+ v(xdut.xanalog.xcore.xstage1_fn) v(xdut.xanalog.vgp) v(xdut.xanalog.vgn)
+ v(xdut.xanalog.cip) v(xdut.xanalog.cin) v(xdut.xanalog.cfp) v(xdut.xanalog.cfn)
+ v(xdut.xanalog.o1p) v(xdut.xanalog.o1n) v(xdut.xanalog.vcmfb) v(xdut.xanalog.vcmi)
+ v(xdut.xanalog.vbp) v(xdut.xanalog.vbn) v(xdut.xanalog.vbpc) v(xdut.xanalog.vbnc)
+ v(xdut.xanalog.vcmo) v(xdut.xanalog.xbias.rtop) v(xdut.xanalog.xbias.rbot)
+ v(xdut.xanalog.xbias.sup) v(xdut.xanalog.xbias.suen) v(xdut.xanalog.xbias.vbnr)
+ v(xdut.xanalog.xbias.cn) v(xdut.xanalog.xbias.nref) v(xdut.xanalog.xbias.dtop)
+ v(xdut.xanalog.xloop.xcmfb.sa1) v(xdut.xanalog.xloop.xcmfb.sa2)
+ v(xdut.xanalog.xloop.xcmfb.sb1) v(xdut.xanalog.xloop.xcmfb.sb2)
+ v(xdut.xanalog.xloop.xcmfb.x) v(xdut.xanalog.xloop.xcmfb.y)
+ v(xdut.xanalog.xloop.xstage2.zp) v(xdut.xanalog.xloop.xstage2.zn)
+ v(xdut.xanalog.xloop.xvgbias.tail) v(xdut.xanalog.xloop.xvgbias.wellp)
+ v(xdut.xanalog.xloop.xvgbias.welln)
.endc
.end
