* Tunvik output bench: output impedance, return loss and common mode at main 128

* Run from a run folder, which holds the corner, the cells and the stimulus. The stimulus holds
* window 0 open, every stream static and the codes at main 128.
.include corner.spice
.include cells.spice
.include stimulus.spice
.include output_part.sp

* termination
* The far end's 100 ohm sets the DC point and has no path to ground. The 1 H choke in series takes
* it out of the AC run, so the probe sees the driver and its pads alone.
Rterm txp termination 100
Lchoke termination txn 1

* differential probe, 1 A into txp and out of txn
Iprobe txn txp dc 0 ac 1

.option klu

.control
op
let common_mode = (v(txp) + v(txn)) / 2
print common_mode

* impedance and return loss
* The probe carries 1 A, so the differential voltage is Zout in ohms. S22 is taken against the
* 100 ohm differential reference.
ac dec 40 10meg 20g
let zout = v(txp) - v(txn)
let zout_magnitude = mag(zout)
let zout_real = real(zout)
let reflection = (zout - 100) / (zout + 100)
let return_loss = -db(reflection)
meas ac zout_100mhz find zout_magnitude at=100meg
meas ac zout_real_100mhz find zout_real at=100meg
meas ac return_loss_3g125 find return_loss at=3.125g
meas ac return_loss_6g25 find return_loss at=6.25g
meas ac return_loss_12g5 find return_loss at=12.5g
.endc
.end
