* strip_mirror mirror ratios of the strip library test cell
.param vdd=3.3

Vdd vdd 0 {vdd}

* nfet mirror: 10 uA into the diode, output held at the diode level
Inin vdd nin 10u
Vnout nout 0 1.0

* pfet mirror: 10 uA out of the diode, output held at the diode level
Ipin pin 0 10u
Vpout pout 0 2.1

* pair, tail and follower biased quietly
Vinp inp 0 1.6
Vinn inn 0 1.6
Vda da 0 2.5
Vdb db 0 2.5
Vnbias nbias 0 0.9
Vfin fin 0 1.0
Ifout vdd fout 2u

Xdut vdd 0 nin nout inp inn da db nbias pin pout fin fout lib_test

.control
op
let nmirror_ratio = -i(vnout)/10e-6
let pmirror_ratio = i(vpout)/10e-6
print nmirror_ratio pmirror_ratio
.endc
.end
