* Candidate rail: the kicked-clamp pump (kick_cells.inc) on VRAW, R_SER into VNEG and a shunt
* regulator that holds VDA = VNEG + V_GS(M_VD) at VSS. IBIAS enters a wide-swing cascoded
* reference on VNEG; the AI-gate replica's sink and the PMOS reference's sink are cascoded
* copies. V_AIB and VPB are bench sources at the values the dc bench gave at each point
* (commit 3aa9881), since the rest of the block is left out.
.param rser=1k rvcb=120k wvd=2u vaib_v=0.2 vpb_v=0.6
xcraw vraw 0 cap_cmim w=20u l=20u
xrser vneg vraw 0 rhigh w=0.5u l={(rser-319)/3238.2*1e-6} b=0
xcneg vneg 0 cap_cmim w=40u l=40u
vdd vdd 0 {vdd}
vpb vpb 0 {vpb_v}
vaib vaib 0 {vaib_v}
iref 0 ibias 10u
* cascode gate bias, about 0.12 V
xvcbsrc vcb vpb vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
xrvcb vcb 0 0 rhigh w=0.5u l={(rvcb-319)/3238.2*1e-6} b=0
* reference and its cascoded copies, all in an isolated p-well on VNEG
xnrefc ibias vcb nr vneg sg13_lv_nmos w=32u l=0.5u ng=4
xnref nr ibias vneg vneg sg13_lv_nmos w=64u l=4u ng=8
xsinkc vaib vcb sk vneg sg13_lv_nmos w=32u l=0.5u ng=4
xsink sk ibias vneg vneg sg13_lv_nmos w=64u l=4u ng=8
xpsinkc vpb vcb pk vneg sg13_lv_nmos w=32u l=0.5u ng=4
xpsink pk ibias vneg vneg sg13_lv_nmos w=64u l=4u ng=8
* the target: VDA = VNEG + V_GS(M_VD), compared with VSS by a PMOS pair with its load on VNEG
xvdsrc vda vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xvd vda vda vneg vneg sg13_lv_nmos w={wvd} l=1u ng=1
xtail rgs vpb vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
xra rgo vda rgs vdd sg13_lv_pmos w=4u l=1u ng=1
xrb rgd 0 rgs vdd sg13_lv_pmos w=4u l=1u ng=1
xrlb rgd rgd vneg vneg sg13_lv_nmos w=2u l=2u ng=1
xrla rgo rgd vneg vneg sg13_lv_nmos w=2u l=2u ng=1
xshunt 0 rgo vneg vneg sg13_lv_nmos w=8u l=0.5u ng=2
xccomp rgo vneg cap_cmim w=15u l=15u
.control
save all @n.xsink.nsg13_lv_nmos[ids] @n.xshunt.nsg13_lv_nmos[ids] @n.xnref.nsg13_lv_nmos[vds] @n.xnref.nsg13_lv_nmos[vdss] @n.xnrefc.nsg13_lv_nmos[vds] @n.xnrefc.nsg13_lv_nmos[vdss] @n.xsinkc.nsg13_lv_nmos[vds] @n.xsinkc.nsg13_lv_nmos[vdss]
tran 10p 1.5u 0 10p
meas tran vneg_mv avg v(vneg) from=1.45u to=1.5u
meas tran vneg_500_mv avg v(vneg) from=0.45u to=0.5u
meas tran vraw_mv avg v(vraw) from=1.45u to=1.5u
meas tran error_mv avg v(vda) from=1.45u to=1.5u
meas tran shunt_ua avg @n.xshunt.nsg13_lv_nmos[ids] from=1.45u to=1.5u
meas tran sink_ua avg @n.xsink.nsg13_lv_nmos[ids] from=1.45u to=1.5u
meas tran ref_slack_mv avg @n.xnref.nsg13_lv_nmos[vds] from=1.45u to=1.5u
meas tran ref_vdsat avg @n.xnref.nsg13_lv_nmos[vdss] from=1.45u to=1.5u
meas tran refc_slack_mv avg @n.xnrefc.nsg13_lv_nmos[vds] from=1.45u to=1.5u
meas tran refc_vdsat avg @n.xnrefc.nsg13_lv_nmos[vdss] from=1.45u to=1.5u
meas tran cascode_slack_mv avg @n.xsinkc.nsg13_lv_nmos[vds] from=1.45u to=1.5u
meas tran cascode_vdsat avg @n.xsinkc.nsg13_lv_nmos[vdss] from=1.45u to=1.5u
meas tran f0_top_mv max v(f0) from=1.4u to=1.5u
meas tran f0_bottom_mv min v(f0) from=1.4u to=1.5u
let vneg_mv = vneg_mv * 1e3
let vneg_500_mv = vneg_500_mv * 1e3
let vraw_mv = vraw_mv * 1e3
let error_mv = error_mv * 1e3
let shunt_ua = shunt_ua * 1e6
let sink_ua = sink_ua * 1e6
let ref_slack_mv = (ref_slack_mv - ref_vdsat) * 1e3
let refc_slack_mv = (refc_slack_mv - refc_vdsat) * 1e3
let cascode_slack_mv = (cascode_slack_mv - cascode_vdsat) * 1e3
let f0_top_mv = f0_top_mv * 1e3
let f0_bottom_mv = f0_bottom_mv * 1e3
print vneg_mv vneg_500_mv vraw_mv error_mv shunt_ua sink_ua ref_slack_mv refc_slack_mv cascode_slack_mv f0_top_mv f0_bottom_mv
.endc
.end
