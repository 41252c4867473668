* inv_1 at a point between the grid points of the typical corner, in a deck written apart from
* the characteriser. The input slew is 0.25 ns (20 to 80 percent), so a straight ramp of
* 0.41667 ns, into 50 fF.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include vtt_inv_1.sp

vdd vdd 0 1.2
va a 0 pwl(0 0 100p 0 516.67p 1.2 6n 1.2 6.41667n 0)
xload a y vdd 0 vtt_inv_1
cload y 0 50f

.tran 1p 12n

.control
run
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "RESULT fall_delay $&fall_delay"
echo "RESULT fall_slew $&fall_slew"
echo "RESULT rise_delay $&rise_delay"
echo "RESULT rise_slew $&rise_slew"
.endc
.end
