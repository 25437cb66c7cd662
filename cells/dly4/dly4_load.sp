* dly4_load: ux_dly4_1 rise and fall delay at 2, 10 and 50 fF

Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 1n 0 1.083n {vdd} 6n {vdd} 6.083n 0)

X2 in 0 0 vdd vdd out2 ux_dly4_1
X10 in 0 0 vdd vdd out10 ux_dly4_1
X50 in 0 0 vdd vdd out50 ux_dly4_1
C2 out2 0 2f
C10 out10 0 10f
C50 out50 0 50f

.csparam half = {vdd/2}
.tran 1p 12n
.control
run
meas tran t_rise_2f trig v(in) val=$&half rise=1 targ v(out2) val=$&half rise=1
meas tran t_rise_10f trig v(in) val=$&half rise=1 targ v(out10) val=$&half rise=1
meas tran t_rise_50f trig v(in) val=$&half rise=1 targ v(out50) val=$&half rise=1
meas tran t_fall_2f trig v(in) val=$&half fall=1 targ v(out2) val=$&half fall=1
meas tran t_fall_10f trig v(in) val=$&half fall=1 targ v(out10) val=$&half fall=1
meas tran t_fall_50f trig v(in) val=$&half fall=1 targ v(out50) val=$&half fall=1
let rise_2f = t_rise_2f * 1e12
let rise_10f = t_rise_10f * 1e12
let rise_50f = t_rise_50f * 1e12
let fall_2f = t_fall_2f * 1e12
let fall_10f = t_fall_10f * 1e12
let fall_50f = t_fall_50f * 1e12
let steps = vector(4)
let steps[0] = rise_10f - rise_2f
let steps[1] = rise_50f - rise_10f
let steps[2] = fall_10f - fall_2f
let steps[3] = fall_50f - fall_10f
let min_step_ps = minimum(steps)
echo "rise_2f_ps = $&rise_2f"
echo "rise_10f_ps = $&rise_10f"
echo "rise_50f_ps = $&rise_50f"
echo "fall_2f_ps = $&fall_2f"
echo "fall_10f_ps = $&fall_10f"
echo "fall_50f_ps = $&fall_50f"
echo "min_step_ps = $&min_step_ps"
.endc
.end
