* unit_delay: pe_sfdly_1 and sg13g2_dlygate4sd3_1 side by side into 5 fF
.param supply={vdd}
.param edge=100p

* Each cell has its own supply source so that its energy can be read apart.
vdd vdd 0 {supply}
vkit vdd_kit 0 {supply}
vss vss 0 0
va a 0 pulse(0 {supply} 1n {edge} {edge} 4n 10n)
xdut a y vdd vss pe_sfdly_1
xkit x a vdd_kit vss sg13g2_dlygate4sd3_1
cload y 0 5f
ckit x 0 5f

.tran 1p 10n
.meas tran rise_s trig v(a) val='supply/2' rise=1 targ v(y) val='supply/2' rise=1
.meas tran fall_s trig v(a) val='supply/2' fall=1 targ v(y) val='supply/2' fall=1
.meas tran kit_rise_s trig v(a) val='supply/2' rise=1 targ v(x) val='supply/2' rise=1
.meas tran kit_fall_s trig v(a) val='supply/2' fall=1 targ v(x) val='supply/2' fall=1
.meas tran charge integ i(vdd) from=0.5n to=10n
.meas tran kit_charge integ i(vkit) from=0.5n to=10n
.meas tran delay_ps param='(rise_s+fall_s)/2*1e12'
.meas tran kit_delay_ps param='(kit_rise_s+kit_fall_s)/2*1e12'
.meas tran energy_fj param='-charge*supply*1e15'
.meas tran kit_energy_fj param='-kit_charge*supply*1e15'
.end
