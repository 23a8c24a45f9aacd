* napdb bench supply and reference

* ibias is a parameter, so that --at ibias=10u runs a bench at a low-power setting
.param ibias=20u

vsup vdd 0 {vdd}
vgnd vss 0 0
vref ref 0 {vdd}
iref ref ibias {ibias}
