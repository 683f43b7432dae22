** the regulator with a 5 mV source between its output and its sense input, so that vout settles 5 mV lower
.subckt shifted vin vout vfb vref vss
xreal vin vout sense vref vss ldo_dut
Vshift sense vfb dc 5m
.ends shifted
