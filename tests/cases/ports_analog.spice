* ------------------------------------------------------------------------------------------------------------------
* ports_analog.spice   port list of a small analog part, for tests/test_ports.py
* ------------------------------------------------------------------------------------------------------------------
* q2 and divo are missing: q_i[2] and div_i have no source
.subckt yl_analog vdd vss refo r0 r1 ; the clock and the codes
+ q0 q1 q3 s c_pf=80
R1 r0 r1 1k
.ends yl_analog
