* pll_ring_noise: the noise currents of the ring's nodes at bias points of its cycle (template
* filled by benches/pll.py). A held bias point: this is a measurement deck. freq_det's output
* vctrl is held by an ideal source at @VCTRL@ V, which benches/pll.py fills with the mean of vctrl
* over its closed-loop DCO run of this mode (pll_dco.sp, copy a: the FLL closed), the same level
* as the kick deck (pll_ring_isf.sp), whose unkicked ring gives the node levels below; the control
* section prints the held level (held_vctrl) before the noise runs. The ring, and each
* of its ten nodes held by a source at its voltage at one instant of the ring's cycle (read
* from the kick deck's unkicked ring); the noise current into each holding source, made a voltage
* by a 1-ohm current-controlled source for .noise, is the node's short-circuit noise current at
* that bias point. One .noise a node and an instant (@SNAPSHOTS@ instants): the .control loop
* sets the ten levels with alter for each instant.
.include "@HEADER@"
.include "@NETLIST@"
.options itl1=500 itl6=200
Vdd vdd 0 {vdd}
Vctrl vctrl 0 dc @VCTRL@ ac 1
Ven en 0 {vdd}
Vrb0 rb0 0 @RB0@
Vrb1 rb1 0 @RB1@
Xring vdd 0 en vctrl rb0 rb1 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 ring5
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 0
Hp0 hp0 0 Vp0 1
Hp1 hp1 0 Vp1 1
Hp2 hp2 0 Vp2 1
Hp3 hp3 0 Vp3 1
Hp4 hp4 0 Vp4 1
Hn0 hn0 0 Vn0 1
Hn1 hn1 0 Vn1 1
Hn2 hn2 0 Vn2 1
Hn3 hn3 0 Vn3 1
Hn4 hn4 0 Vn4 1
Rh_p0 hp0 0 1meg
Rh_p1 hp1 0 1meg
Rh_p2 hp2 0 1meg
Rh_p3 hp3 0 1meg
Rh_p4 hp4 0 1meg
Rh_n0 hn0 0 1meg
Rh_n1 hn1 0 1meg
Rh_n2 hn2 0 1meg
Rh_n3 hn3 0 1meg
Rh_n4 hn4 0 1meg
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo held_vctrl = @VCTRL@
@LOOP@
quit
.endc
.end
