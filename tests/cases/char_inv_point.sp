* inv_1 at one grid point of the typical corner, in a deck written apart from the characteriser.
* The input slew is 0.174 ns (20 to 80 percent), so a straight ramp of 0.29 ns, into 39 fF for
* the delays and 1 fF for the input charge.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include vtt_inv_1.sp

vdd vdd 0 1.2
vsmall vdd_small 0 1.2
va a 0 pwl(0 0 100p 0 390p 1.2 6n 1.2 6.29n 0)
vb b 0 pwl(0 0 100p 0 390p 1.2 6n 1.2 6.29n 0)
xload a y vdd 0 vtt_inv_1
cload y 0 39f
xsmall b z vdd_small 0 vtt_inv_1
csmall z 0 1f

.tran 1p 12n

.control
run
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran rise_charge integ i(vb) from=0 to=6n
meas tran fall_charge integ i(vb) from=6n to=12n
echo "RESULT fall_delay $&fall_delay"
echo "RESULT fall_slew $&fall_slew"
echo "RESULT rise_delay $&rise_delay"
echo "RESULT rise_slew $&rise_slew"
echo "RESULT rise_charge $&rise_charge"
echo "RESULT fall_charge $&fall_charge"
.endc
.end
