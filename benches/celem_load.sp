* C-element holding its new value under the heaviest load after a short input overlap

* supply and inputs
* Both inputs rise at 1 ns from the settled A = B = 0 state, with Y at 0.
* B falls 300 ps later between 50 % points, and BLATE 1 ns later.
* The mirror copies start from A = B = 1, with Y at 1, and see the inverse edges.
VDD vdd 0 {vdd}
VA a 0 pwl 0 0 1n 0 1.02n {vdd}
VB b 0 pwl 0 0 1n 0 1.02n {vdd} 1.3n {vdd} 1.32n 0
VBLATE b_late 0 pwl 0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0
VAF a_fall 0 pwl 0 {vdd} 1n {vdd} 1.02n 0
VBF b_fall 0 pwl 0 {vdd} 1n {vdd} 1.02n 0 1.3n 0 1.32n {vdd}

* cells under the kit's largest table load and lighter cases
XHEAVY y a b vdd 0 dnu_celem2_1
CHEAVY y 0 300f
XMIDDLE y_middle a b vdd 0 dnu_celem2_1
CMIDDLE y_middle 0 100f
XLATE y_late a b_late vdd 0 dnu_celem2_1
CLATE y_late 0 300f
XLOW y_low a_fall b_fall vdd 0 dnu_celem2_1
CLOW y_low 0 300f

* Y 10 ns after the inputs part, as a share of the supply
* The late read judges the state that the cell holds, not how fast a drive-1
* output charges 300 fF, which the Liberty tables give.
.tran 2p 12.1n
.meas tran y_end_share find par('v(y)/vdd') at=11.31n
.meas tran y_end_share_100ff find par('v(y_middle)/vdd') at=11.31n
.meas tran y_end_share_1ns find par('v(y_late)/vdd') at=12.01n
.meas tran y_low_end_share find par('1 - v(y_low)/vdd') at=11.31n

.end
