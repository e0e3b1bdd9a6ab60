* scaler_op: saturation margin of every scaler_c1 device at rest, at codes 0, 16 and 31

* bias through the bias cell, inputs at vcm through a buffer as in scaler_ac
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcode0 d0 0 0
vcode1 d1 0 0
vcode2 d2 0 0
vcode3 d3 0 0
vcode4 d4 0 0
xbias d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vddb 0 bias
ecm cm 0 vcm 0 1
vinp inp cm 0
vinn inn cm 0
xcpp inp 0 cparasitic c=0.5p
xcpn inn 0 cparasitic c=0.5p
vrst rst 0 0
rrstb vddb rstb 10k
xdut inp inn rst rstb vbn vbp vcas vdd 0 scaler_c1

* Margin is PSP's V_DS - V_DSsat (vdss), for NMOS and PMOS alike, which in weak inversion is a few kT/q.
* The reset gate is off and left out. The device list follows cells/scaler_c1.spice and must be kept with it.
.control
op
let supply = v(vdd)
set supply_v = "$&supply"
foreach code 0 16 31
if $code = 16
alter @vcode4[dc] = $supply_v
end
if $code = 31
alter @vcode0[dc] = $supply_v
alter @vcode1[dc] = $supply_v
alter @vcode2[dc] = $supply_v
alter @vcode3[dc] = $supply_v
end
op
let worst = 1
set worst_device = none
let margin = @n.xdut.xmyr.nsg13_lv_pmos[vds] - @n.xdut.xmyr.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmyr
end
let margin = @n.xdut.xmtr.nsg13_lv_pmos[vds] - @n.xdut.xmtr.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmtr
end
let margin = @n.xdut.xmsr.nsg13_lv_nmos[vds] - @n.xdut.xmsr.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmsr
end
let margin = @n.xdut.xm1r1.nsg13_lv_nmos[vds] - @n.xdut.xm1r1.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm1r1
end
let margin = @n.xdut.xm1r2.nsg13_lv_nmos[vds] - @n.xdut.xm1r2.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm1r2
end
let margin = @n.xdut.xmcr.nsg13_lv_nmos[vds] - @n.xdut.xmcr.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmcr
end
let margin = @n.xdut.xm2r.nsg13_lv_nmos[vds] - @n.xdut.xm2r.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm2r
end
let margin = @n.xdut.xpw.nsg13_lv_pmos[vds] - @n.xdut.xpw.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpw
end
let margin = @n.xdut.xnw.nsg13_lv_nmos[vds] - @n.xdut.xnw.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnw
end
let margin = @n.xdut.xpst.nsg13_lv_pmos[vds] - @n.xdut.xpst.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpst
end
let margin = @n.xdut.xnm.nsg13_lv_nmos[vds] - @n.xdut.xnm.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnm
end
let margin = @n.xdut.xnm2.nsg13_lv_nmos[vds] - @n.xdut.xnm2.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnm2
end
let margin = @n.xdut.xpref.nsg13_lv_pmos[vds] - @n.xdut.xpref.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpref
end
let margin = @n.xdut.xnm3.nsg13_lv_nmos[vds] - @n.xdut.xnm3.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnm3
end
let margin = @n.xdut.xpr1.nsg13_lv_pmos[vds] - @n.xdut.xpr1.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpr1
end
let margin = @n.xdut.xpr2.nsg13_lv_pmos[vds] - @n.xdut.xpr2.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpr2
end
let margin = @n.xdut.xpd.nsg13_lv_pmos[vds] - @n.xdut.xpd.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpd
end
let margin = @n.xdut.xnd.nsg13_lv_nmos[vds] - @n.xdut.xnd.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnd
end
let margin = @n.xdut.xmyc.nsg13_lv_pmos[vds] - @n.xdut.xmyc.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmyc
end
let margin = @n.xdut.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xm2c.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm2c
end
let margin = @n.xdut.xpa.nsg13_lv_pmos[vds] - @n.xdut.xpa.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpa
end
let margin = @n.xdut.xna.nsg13_lv_nmos[vds] - @n.xdut.xna.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xna
end
let margin = @n.xdut.xns.nsg13_lv_nmos[vds] - @n.xdut.xns.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xns
end
let margin = @n.xdut.xcn1.nsg13_lv_nmos[vds] - @n.xdut.xcn1.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xcn1
end
let margin = @n.xdut.xpcn.nsg13_lv_pmos[vds] - @n.xdut.xpcn.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpcn
end
let margin = @n.xdut.xcns.nsg13_lv_nmos[vds] - @n.xdut.xcns.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xcns
end
let margin = @n.xdut.xpc.nsg13_lv_pmos[vds] - @n.xdut.xpc.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpc
end
let margin = @n.xdut.xnc.nsg13_lv_nmos[vds] - @n.xdut.xnc.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnc
end
let margin = @n.xdut.xnc2.nsg13_lv_nmos[vds] - @n.xdut.xnc2.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnc2
end
let margin = @n.xdut.xpr3.nsg13_lv_pmos[vds] - @n.xdut.xpr3.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpr3
end
let margin = @n.xdut.xpr4.nsg13_lv_pmos[vds] - @n.xdut.xpr4.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xpr4
end
let margin = @n.xdut.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xm1a.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm1a
end
let margin = @n.xdut.xmca.nsg13_lv_nmos[vds] - @n.xdut.xmca.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmca
end
let margin = @n.xdut.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xm2a.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm2a
end
let margin = @n.xdut.xmya.nsg13_lv_pmos[vds] - @n.xdut.xmya.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmya
end
let margin = @n.xdut.xmta.nsg13_lv_pmos[vds] - @n.xdut.xmta.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmta
end
let margin = @n.xdut.xmsa.nsg13_lv_nmos[vds] - @n.xdut.xmsa.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmsa
end
let margin = @n.xdut.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xm4a.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm4a
end
let margin = @n.xdut.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xm3a.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm3a
end
let margin = @n.xdut.xp1a.nsg13_lv_pmos[vds] - @n.xdut.xp1a.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp1a
end
let margin = @n.xdut.xp1aa.nsg13_lv_pmos[vds] - @n.xdut.xp1aa.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp1aa
end
let margin = @n.xdut.xp1ab.nsg13_lv_pmos[vds] - @n.xdut.xp1ab.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp1ab
end
let margin = @n.xdut.xn2a.nsg13_lv_nmos[vds] - @n.xdut.xn2a.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2a
end
let margin = @n.xdut.xn2aa.nsg13_lv_nmos[vds] - @n.xdut.xn2aa.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2aa
end
let margin = @n.xdut.xn2ab.nsg13_lv_nmos[vds] - @n.xdut.xn2ab.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2ab
end
let margin = @n.xdut.xn2ac.nsg13_lv_nmos[vds] - @n.xdut.xn2ac.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2ac
end
let margin = @n.xdut.xp3a.nsg13_lv_pmos[vds] - @n.xdut.xp3a.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3a
end
let margin = @n.xdut.xp3ac.nsg13_lv_pmos[vds] - @n.xdut.xp3ac.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3ac
end
let margin = @n.xdut.xp3ao.nsg13_lv_pmos[vds] - @n.xdut.xp3ao.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3ao
end
let margin = @n.xdut.xp3aoc.nsg13_lv_pmos[vds] - @n.xdut.xp3aoc.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3aoc
end
let margin = @n.xdut.xnoa.nsg13_lv_nmos[vds] - @n.xdut.xnoa.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnoa
end
let margin = @n.xdut.xnoca.nsg13_lv_nmos[vds] - @n.xdut.xnoca.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnoca
end
let margin = @n.xdut.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xm1b.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm1b
end
let margin = @n.xdut.xmcb.nsg13_lv_nmos[vds] - @n.xdut.xmcb.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmcb
end
let margin = @n.xdut.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xm2b.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm2b
end
let margin = @n.xdut.xmyb.nsg13_lv_pmos[vds] - @n.xdut.xmyb.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmyb
end
let margin = @n.xdut.xmtb.nsg13_lv_pmos[vds] - @n.xdut.xmtb.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmtb
end
let margin = @n.xdut.xmsb.nsg13_lv_nmos[vds] - @n.xdut.xmsb.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xmsb
end
let margin = @n.xdut.xm4b.nsg13_lv_nmos[vds] - @n.xdut.xm4b.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm4b
end
let margin = @n.xdut.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xm3b.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xm3b
end
let margin = @n.xdut.xp1b.nsg13_lv_pmos[vds] - @n.xdut.xp1b.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp1b
end
let margin = @n.xdut.xp1ba.nsg13_lv_pmos[vds] - @n.xdut.xp1ba.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp1ba
end
let margin = @n.xdut.xp1bb.nsg13_lv_pmos[vds] - @n.xdut.xp1bb.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp1bb
end
let margin = @n.xdut.xn2b.nsg13_lv_nmos[vds] - @n.xdut.xn2b.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2b
end
let margin = @n.xdut.xn2ba.nsg13_lv_nmos[vds] - @n.xdut.xn2ba.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2ba
end
let margin = @n.xdut.xn2bb.nsg13_lv_nmos[vds] - @n.xdut.xn2bb.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2bb
end
let margin = @n.xdut.xn2bc.nsg13_lv_nmos[vds] - @n.xdut.xn2bc.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xn2bc
end
let margin = @n.xdut.xp3b.nsg13_lv_pmos[vds] - @n.xdut.xp3b.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3b
end
let margin = @n.xdut.xp3bc.nsg13_lv_pmos[vds] - @n.xdut.xp3bc.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3bc
end
let margin = @n.xdut.xp3bo.nsg13_lv_pmos[vds] - @n.xdut.xp3bo.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3bo
end
let margin = @n.xdut.xp3boc.nsg13_lv_pmos[vds] - @n.xdut.xp3boc.nsg13_lv_pmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xp3boc
end
let margin = @n.xdut.xnob.nsg13_lv_nmos[vds] - @n.xdut.xnob.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnob
end
let margin = @n.xdut.xnocb.nsg13_lv_nmos[vds] - @n.xdut.xnocb.nsg13_lv_nmos[vdss]
if margin < worst
  let worst = margin
  set worst_device = xnocb
end
let worst_mv = worst * 1000
echo "sat_margin_mv_c$code = $&worst_mv"
echo "worst device at code $code: $worst_device"
end
.endc

.end
