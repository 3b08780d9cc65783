* mirrorchop OTA operating point at its real virtual-ground level
* =============================================================================
* ota_op.sp  Vds minus Vdsat and gm/gds of every OTA device
* =============================================================================
* The virtual grounds are held at vcmi for DC only (benches/lib), so the
* operating point is the one of the chopped circuit. The choppers are held in
* phase 1.

.include spice/mloop.spice
.include benches/lib/bench.spice
.include benches/lib/held_boost.spice
.include benches/lib/held_vg.spice

* supplies and a balanced bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge

* bias on, reset released, choppers held
vbiasen bias_level 0 {dvdd}
rbiasen bias_level bias_en 1k
xbias AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xheld AVDD 0 ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb
+ held

* signal path and its loads
xcore AVDD 0 INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xdut AVDD 0 OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp vbn
+ vcmo pda pdab rstv rstvb rstf rstfb mloop
vfbp FBP OUTP 0
vfbn FBN OUTN 0
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
op

* node levels
let level = v(vgp)
echo "vgp_v = $&level"
let level = v(vcmi)
echo "vcmi_v = $&level"
let level = v(o1p)
echo "o1p_v = $&level"
let level = v(xcore.xstage1.fp)
echo "fp_v = $&level"
let level = v(vbnc)
echo "vbnc_v = $&level"
let level = v(vbpc)
echo "vbpc_v = $&level"
let level = v(vbp)
echo "vbp_v = $&level"
let level = (v(OUTP) + v(OUTN)) / 2
echo "outcm_v = $&level"
let level = v(vcmo)
echo "vcmo_v = $&level"
let level = v(vcmfb)
echo "vcmfb_v = $&level"

* every device: Vds - Vdsat in mV, gm/gds and Id in uA
echo "device margin_mv gm_gds id_ua" > ota_op.txt
foreach device xcore.xstage1.xmskp xcore.xstage1.xmskn xcore.xstage1.xmscp xcore.xstage1.xmscn xcore.xstage1.xmcnp xcore.xstage1.xmcnn xdut.xstage2.xm2p xdut.xstage2.xm2n xdut.xcmfb.xma1 xdut.xcmfb.xma2 xdut.xcmfb.xmb1 xdut.xcmfb.xmb2 xdut.xcmfb.xmta1 xdut.xcmfb.xmta2 xdut.xcmfb.xmtb1 xdut.xcmfb.xmtb2 xdut.xcmfb.xmnd
  set full = "m.{$device}.msky130_fd_pr__nfet_01v8"
  let margin = (abs(@{$full}[vds]) - abs(@{$full}[vdsat])) * 1000
  let ratio = @{$full}[gm] / @{$full}[gds]
  let current = abs(@{$full}[id]) * 1e6
  echo "$device $&margin $&ratio $&current" >> ota_op.txt
end
foreach device xcore.xstage1.xmt xcore.xstage1.xm1p xcore.xstage1.xm1n xcore.xstage1.xmpcp xcore.xstage1.xmpcn xcore.xstage1.xmcpp xcore.xstage1.xmcpn xcore.xstage1.xmsrp xcore.xstage1.xmsrn xdut.xstage2.xm3p xdut.xstage2.xm3n xdut.xcmfb.xmlx xdut.xcmfb.xmly xdut.xcmfb.xmo
  set full = "m.{$device}.msky130_fd_pr__pfet_01v8"
  let margin = (abs(@{$full}[vds]) - abs(@{$full}[vdsat])) * 1000
  let ratio = @{$full}[gm] / @{$full}[gds]
  let current = abs(@{$full}[id]) * 1e6
  echo "$device $&margin $&ratio $&current" >> ota_op.txt
end
shell cat ota_op.txt

* stage-2 transconductance, for the nulling resistor
let level = @m.xdut.xstage2.xm2p.msky130_fd_pr__nfet_01v8[gm] * 1e6
echo "gm2_us = $&level"
.endc
.end
