* cistemp V-to-I bias: Miller OTA forcing VREF on the reference resistor, unit mirror, VBC and IBP

* DRIVE is the amplifier output. The level above joins it to VBP; a loop bench opens it there.
.subckt cistemp_bias VDD VSS VREF VBP VBC IBP DRIVE
xamplifier VDD VSS X VREF DRIVE NB cistemp_miller
xcore VDD VSS VBP VBC NB X IBP cistemp_biascore
.ends cistemp_bias
