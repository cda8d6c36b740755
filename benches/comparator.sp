* Tunvik comparator bench: the threshold at each trim code, found by a bisection servo on the input

* Run from a run folder, which holds the corner, the cells and the run's stimulus. The stimulus sets
* sclk, the trim pins, the servo's step before each of its windows, the servo's start, the latch's
* start and the transient's stop and step.
.include corner.spice
.include cells.spice
.include stimulus.spice

* supplies
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* sclk from the logic, a CMOS level behind 200 ohm
Rsclk sclk_source sclk 200

* trim pins behind 1 kohm
Rtrim4 t4_source t4 1k
Rtrim3 t3_source t3 1k
Rtrim2 t2_source t2 1k
Rtrim1 t1_source t1 1k
Rtrim0 t0_source t0 1k
Vshort short 0 0

* servo
* In each window, after a decision and while dec holds it, the servo moves the input difference by the
* stimulus's step: down when dec is 1 and up when it is 0. The steps halve from decision to decision,
* so the levels close in on the threshold.
Cservo servo 0 1p
Bservo 0 servo I = -v(window)*v(step)*tanh((v(dec)-vdd/2)/0.02)

* inputs about mid-rail, each on the RC capacitor of a detector behind 100 ohm
Ep inp_source mid servo 0 0.5
En inn_source mid servo 0 -0.5
Rp inp_source inp 100
Rn inn_source inn 100
Cp inp 0 {100f*cfac}
Cn inn 0 {100f*cfac}

Xcomparator inp inn t4 t3 t2 t1 t0 short sclk dec vdd 0 comparator

* The kit's models can leave the DC point singular, so each run starts from its initial conditions.
* No KLU: with it the servo's behavioural source stalls the transient in its first decision.
.control
tran 0.1p $&stop 0 $&max_step uic
wrdata comparator.txt v(sclk) v(dec) v(servo) v(inp,inn) v(xcomparator.gatep,xcomparator.gaten)
.endc
.end
