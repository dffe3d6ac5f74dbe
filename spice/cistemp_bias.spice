.subckt cistemp_bias VDD VSS VREF VBP VBC IBP
xamplifier VDD VSS X VREF VBP NB cistemp_miller
xcore VDD VSS VBP VBC NB X IBP cistemp_biascore
.ends cistemp_bias
