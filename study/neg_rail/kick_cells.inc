* Candidate 3, kicked clamp: as candidate 2, but H_k is coupled from LO_{k-90}, whose falling
* edge opens the quarter in which F_k is high, so the clamp P_k gets the full LO step as
* drive. P_H, gated by F_k, resets H_k to VSS once F_k falls. T_k is as in candidate 2:
* its gate G_k is coupled from LO_{k+90} and restored to VRAW through R_G. When LO_{k-90}
* rises, H_k is kicked above VSS until P_H pulls it back, and F_k overshoots VSS at
* each rising edge before P_k clamps it; both are forward junction biases for some ps.
.param ch=60f cg=60f rg=300k cp=0.15p wc=12u wt=12u wi=2u
.subckt pump_cell lo lonext loprev f h vraw vss
xc lo f cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
xcg lonext g cap_cmim w={sqrt(cg/1.5e-15)*1e-6} l={sqrt(cg/1.5e-15)*1e-6}
xrg g vraw vss rhigh w=0.5u l={(rg-319)/3238.2*1e-6} b=0
xp f h vss vss sg13_lv_pmos w={wc} l=0.13u ng=4
xt vraw g f vraw sg13_lv_nmos w={wt} l=0.13u ng=4
xch loprev h cap_cmim w={sqrt(ch/1.5e-15)*1e-6} l={sqrt(ch/1.5e-15)*1e-6}
xph h f vss vss sg13_lv_pmos w={wi} l=0.13u ng=1
.ends pump_cell
x0 lo0 lo90 lo270 f0 h0 vraw 0 pump_cell
x90 lo90 lo180 lo0 f90 h90 vraw 0 pump_cell
x180 lo180 lo270 lo90 f180 h180 vraw 0 pump_cell
x270 lo270 lo0 lo180 f270 h270 vraw 0 pump_cell
