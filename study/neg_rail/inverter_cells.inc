* Candidate 2, self-commutated cells: one per LO phase. C_P couples LO_k onto F_k. An inverter
* between VSS and VRAW, driven by F_k, makes H_k, which turns the clamp P_k on while F_k is
* high. T_k moves charge from F_k to VRAW; its gate G_k is coupled from LO_{k+90} and
* restored to VRAW through R_G, so that it starts with the rail at ground. The inverter
* holds H_k at VSS only while F_k lies a threshold under ground, so the clamp stays weak at
* ss, -40 C, and the PMOS leaks while its gate floats.
.param cg=60f rg=300k cp=0.15p wc=12u wt=12u wi=2u
.subckt pump_cell lo lonext loprev f h vraw vss
xc lo f cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
xcg lonext g cap_cmim w={sqrt(cg/1.5e-15)*1e-6} l={sqrt(cg/1.5e-15)*1e-6}
xrg g vraw vss rhigh w=0.5u l={(rg-319)/3238.2*1e-6} b=0
xp f h vss vss sg13_lv_pmos w={wc} l=0.13u ng=4
xt vraw g f vraw sg13_lv_nmos w={wt} l=0.13u ng=4
xnh h f vraw vraw sg13_lv_nmos w={wi} l=0.13u ng=1
xph h f vss vss sg13_lv_pmos w={wi} l=0.13u ng=1
.ends pump_cell
x0 lo0 lo90 lo270 f0 h0 vraw 0 pump_cell
x90 lo90 lo180 lo0 f90 h90 vraw 0 pump_cell
x180 lo180 lo270 lo90 f180 h180 vraw 0 pump_cell
x270 lo270 lo0 lo180 f270 h270 vraw 0 pump_cell
