* Candidate 1, cross-gated pump: four flying nodes F_k on the LO pins. T_k moves charge from
* F_k to VRAW while F_{k+90} is high; P_k ties F_k to VSS while F_{k-90} is low. The NMOS sit
* in an isolated p-well on VBB, which a small switch per node holds at the flying nodes' lowest
* level. A PMOS gated by a flying node is on in three quarters of the LO period whenever the
* rail is deeper than its threshold, which is what this candidate shows.
.param cp=0.3p wt=4u wp=4u wb=1u
xc0 lo0 f0 cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
xc90 lo90 f90 cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
xc180 lo180 f180 cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
xc270 lo270 f270 cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
xt0 vraw f90 f0 vbb sg13_lv_nmos w={wt} l=0.13u ng=2
xt90 vraw f180 f90 vbb sg13_lv_nmos w={wt} l=0.13u ng=2
xt180 vraw f270 f180 vbb sg13_lv_nmos w={wt} l=0.13u ng=2
xt270 vraw f0 f270 vbb sg13_lv_nmos w={wt} l=0.13u ng=2
xp0 f0 f270 0 0 sg13_lv_pmos w={wp} l=0.13u ng=2
xp90 f90 f0 0 0 sg13_lv_pmos w={wp} l=0.13u ng=2
xp180 f180 f90 0 0 sg13_lv_pmos w={wp} l=0.13u ng=2
xp270 f270 f180 0 0 sg13_lv_pmos w={wp} l=0.13u ng=2
xb0 vbb f90 f0 vbb sg13_lv_nmos w={wb} l=0.13u ng=1
xb90 vbb f180 f90 vbb sg13_lv_nmos w={wb} l=0.13u ng=1
xb180 vbb f270 f180 vbb sg13_lv_nmos w={wb} l=0.13u ng=1
xb270 vbb f0 f270 vbb sg13_lv_nmos w={wb} l=0.13u ng=1
xcbb vbb 0 cap_cmim w=10u l=10u
.param hk=0 gk=0
