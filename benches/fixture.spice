* testbench network around the lna macro
.subckt fixture supply reference drive gain_drive en rfin rfout pad=100f reference_current=300u

* supply lead, so the macro works from its own decoupling
lsupply supply lead 1n
rsupply lead vdd 0.2

* reference current, counted in the supply that feeds it
ireference reference iref {reference_current}
rreference reference iref 1meg
creference reference iref 1p

* enable and gain drives
renable drive en 1k
rgain gain_drive gain 1k

* pad capacitance
cpad_in rfin 0 {pad}
cpad_out rfout 0 {pad}

* matching inductors
xlg rfin lg inductor l={lg_value}
xls ls 0 inductor l={ls_value}
xlt ld vdd inductor l={lt_value}

xlna rfin lg ls ld rfout en gain iref vdd 0 lna
.ends fixture
