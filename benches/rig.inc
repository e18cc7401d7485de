* Filter rig shared by the benches: reference, trim, test and output loads

* 1.0 V reference from a 1 kOhm bench source
vrefsrc vrefs 0 1.0
rref vrefs vref 1k

* input common mode, 100 Ohm a side
.param vincm=1.0
vcmsrc cm 0 {vincm}
rsrcp sp vinp 100
rsrcn sn vinn 100

* trim pins at CMOS levels, code 7 until a search moves them
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* test pin, through 1 kOhm with a 2 ns edge at tentry when a deck sets testmode
.param testmode=0 tentry=0.5u
vtestsrc testsrc 0 pwl(0 0 {tentry} 0 {tentry+2n} {testmode*vdd})
rtest testsrc test 1k

xdut vinp vinn voutp voutn vdd 0 vref trim0 trim1 trim2 trim3 test osc panflf
cloadp voutp 0 1p
cloadn voutn 0 1p
