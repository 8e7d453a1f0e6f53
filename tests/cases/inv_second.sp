* it_inv_1 leakage, switching energy and input charge at typ, written apart from itera/char
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include it_inv_1.spice

* LEAKAGE
xleak a0 y0 vdd0 0 it_inv_1
vsupply0 vdd0 0 1.2
vin0 a0 0 0

* Y RISES INTO 0.3 PF
* Every edge is a straight 31 ps ramp from 1 ns, a 20-80% slew of 18.6 ps.
xrise a1 y1 vdd1 0 it_inv_1
vsupply1 vdd1 0 1.2
vin1 a1 0 pwl(0 1.2 1n 1.2 1.031n 0)
cload1 y1 0 0.3p

* Y FALLS INTO 0.3 PF
xfall a2 y2 vdd2 0 it_inv_1
vsupply2 vdd2 0 1.2
vin2 a2 0 pwl(0 0 1n 0 1.031n 1.2)
cload2 y2 0 0.3p

* INPUT CHARGE, 1 FF ON Y
xcharge a3 y3 vdd3 0 it_inv_1
vsupply3 vdd3 0 1.2
vin3 a3 0 pwl(0 0 1n 0 1.031n 1.2)
cload3 y3 0 1f

.control
set num_threads=1

* A low
op
let low_supply_current = -i(vsupply0)
let low_input_current = -i(vin0)
let low_power = v(vdd0) * low_supply_current + v(a0) * low_input_current
print low_supply_current low_input_current low_power

* A high
alter vin0 dc = 1.2
op
let high_supply_current = -i(vsupply0)
let high_input_current = -i(vin0)
let high_power = v(vdd0) * high_supply_current + v(a0) * high_input_current
print high_supply_current high_input_current high_power

* Edges
* The step is held to 1 ps because the internal energy is about 1% of the supply energy
* at 0.3 pF. A 5 ps step moved the internal energy by 1%.
tran 1p 21n 0 1p
let rise_supply_power = v(vdd1) * -i(vsupply1)
let fall_supply_power = v(vdd2) * -i(vsupply2)
let charge_input_current = -i(vin3)

meas tran rise_slew trig v(a1) val=0.96 fall=1 targ v(a1) val=0.24 fall=1
meas tran fall_slew trig v(a2) val=0.24 rise=1 targ v(a2) val=0.96 rise=1
meas tran charge_slew trig v(a3) val=0.24 rise=1 targ v(a3) val=0.96 rise=1
meas tran rise_middle when v(a1)=0.6 fall=1
meas tran fall_middle when v(a2)=0.6 rise=1
meas tran charge_middle when v(a3)=0.6 rise=1

meas tran rise_energy integ rise_supply_power from=0.5n to=21n
meas tran fall_energy integ fall_supply_power from=0.5n to=21n
meas tran input_charge integ charge_input_current from=0.5n to=21n

meas tran rise_end find v(y1) at=21n
meas tran fall_end find v(y2) at=21n
meas tran charge_end find v(y3) at=21n

print rise_slew fall_slew charge_slew rise_middle fall_middle charge_middle
print rise_energy fall_energy input_charge rise_end fall_end charge_end
quit
.endc
.end
