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
* The reset gate is off and left out. tests/test_scaler_op.py holds the device list to cells/scaler_c1.spice.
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
* the brackets go in through variables, since $dev[...] would index the loop variable
set vds = "[vds]"
set vdss = "[vdss]"
foreach dev xmyr.nsg13_lv_pmos xmtr.nsg13_lv_pmos xpw.nsg13_lv_pmos xpst.nsg13_lv_pmos
+ xpref.nsg13_lv_pmos xpr1.nsg13_lv_pmos xpr2.nsg13_lv_pmos xpd.nsg13_lv_pmos xmyc.nsg13_lv_pmos
+ xpa.nsg13_lv_pmos xpcn.nsg13_lv_pmos xpc.nsg13_lv_pmos xpr3.nsg13_lv_pmos xpr4.nsg13_lv_pmos
+ xmya.nsg13_lv_pmos xmta.nsg13_lv_pmos xp1a.nsg13_lv_pmos xp1aa.nsg13_lv_pmos xp1ab.nsg13_lv_pmos
+ xp1ac.nsg13_lv_pmos xp3a.nsg13_lv_pmos xp3ac.nsg13_lv_pmos xp3ao.nsg13_lv_pmos
+ xp3aoc.nsg13_lv_pmos xmyb.nsg13_lv_pmos xmtb.nsg13_lv_pmos xp1b.nsg13_lv_pmos xp1ba.nsg13_lv_pmos
+ xp1bb.nsg13_lv_pmos xp1bc.nsg13_lv_pmos xp3b.nsg13_lv_pmos xp3bc.nsg13_lv_pmos xp3bo.nsg13_lv_pmos
+ xp3boc.nsg13_lv_pmos xmsr.nsg13_lv_nmos xm1r1.nsg13_lv_nmos xm1r2.nsg13_lv_nmos xmcr.nsg13_lv_nmos
+ xm2r.nsg13_lv_nmos xnw.nsg13_lv_nmos xnm.nsg13_lv_nmos xnm3.nsg13_lv_nmos xnd.nsg13_lv_nmos
+ xm2c.nsg13_lv_nmos xna.nsg13_lv_nmos xns.nsg13_lv_nmos xcn1.nsg13_lv_nmos xsk.nsg13_lv_nmos
+ xskc.nsg13_lv_nmos xsf.nsg13_lv_nmos xnc.nsg13_lv_nmos xnc2.nsg13_lv_nmos xm1a.nsg13_lv_nmos
+ xmca.nsg13_lv_nmos xm2a.nsg13_lv_nmos xmsa.nsg13_lv_nmos xm4a.nsg13_lv_nmos xm3a.nsg13_lv_nmos
+ xn2a.nsg13_lv_nmos xn2aa.nsg13_lv_nmos xn2ab.nsg13_lv_nmos xn2ac.nsg13_lv_nmos xnoa.nsg13_lv_nmos
+ xnoca.nsg13_lv_nmos xm1b.nsg13_lv_nmos xmcb.nsg13_lv_nmos xm2b.nsg13_lv_nmos xmsb.nsg13_lv_nmos
+ xm4b.nsg13_lv_nmos xm3b.nsg13_lv_nmos xn2b.nsg13_lv_nmos xn2ba.nsg13_lv_nmos xn2bb.nsg13_lv_nmos
+ xn2bc.nsg13_lv_nmos xnob.nsg13_lv_nmos xnocb.nsg13_lv_nmos
  let margin = @n.xdut.$dev$vds - @n.xdut.$dev$vdss
  if margin < worst
    let worst = margin
    set worst_device = $dev
  end
end
let worst_mv = worst * 1000
echo "sat_margin_mv_c$code = $&worst_mv"
* DC current the scaler pushes into its nodes, which the node's CMFB must take
let common_na = (i(vinp) + i(vinn)) / 2 * 1e9
echo "cm_current_na_c$code = $&common_na"
echo "worst device at code $code: $worst_device"
end
.endc

.end
