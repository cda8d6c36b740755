* Tunvik output bench: 20 to 80 % edges at the pads, main only

* Run from a run folder, which holds the corner, the cells and the stimulus. The stimulus holds
* the codes at main 128, the phases and a main stream of runs of four ones and four zeros, and
* sets the run's stop, its maximum step and the start of the settled part.
.include corner.spice
.include cells.spice
.include stimulus.spice
.include output_part.sp

* far end, 100 ohm with no path to ground
Rterm txp txn 100

.save v(txp) v(txn)

.option klu

.control
tran 0.1p $&stop 0 $&max_step
let output = v(txp) - v(txn)

* settled levels over the runs after the start-up
meas tran high max output from=$&settled to=$&stop
meas tran low min output from=$&settled to=$&stop
let low20 = low + 0.2 * (high - low)
let high80 = low + 0.8 * (high - low)

* first edge of each kind in the settled part
meas tran rise trig output val=$&low20 rise=1 td=$&settled targ output val=$&high80 rise=1 td=$&settled
meas tran fall trig output val=$&high80 fall=1 td=$&settled targ output val=$&low20 fall=1 td=$&settled
wrdata edges.txt output
.endc
.end
