* Stand-in fixture
.param code=12
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
xnbias nvbn nvbp npdb 0 vdd 0 bias
