* Tunvik output bench: the main and post DACs code by code, held at 128 units

* Run from a run folder, which holds the corner, the cells and the stimulus. The stimulus holds
* window 0 open and every stream static. The loop below sets the codes itself.
.include corner.spice
.include cells.spice
.include stimulus.spice
.include output_part.sp

* far end, 100 ohm with no path to ground
Rterm txp txn 100

.csparam supply={vdd}

* Every op starts afresh and ends in gmin stepping on this part, so the first Newton run is skipped.
* With KLU as well, an op takes about 0.45 CPU s here against 1.8 on the default solver.
.option klu noopiter

.control
* Each op opens a new plot, which sees only its own vectors and the constant plot's. The loop's
* vectors are made here, in the constant plot, so they live on from one op to the next.
let step = 0
let high = 0
let low = 0

* The table goes to a file of its own, since echo on stdout can share a line with a note on stderr.
echo "* code, output in V, units in all" > dac.txt

* main codes 0 to 128, then post codes 0 to 63
while step < 193

  * codes, with null and then the other taps filling up to 128 units
  if step < 129
    set tap = main
    set complement = mainb
    let code = step
    let main = code
    let null = 128 - main
    if null > 63
      let null = 63
    end
    let post = 128 - main - null
    if post > 63
      let post = 63
    end
    let pre = 128 - main - null - post
  else
    set tap = post
    set complement = postb
    let code = step - 129
    let post = code
    let pre = 0
    let null = 63
    let main = 128 - post - null
  end
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply * (floor(main / 2^$bit) % 2)
    alter vcode_main$bit $&level
  end
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor(post / 2^$bit) % 2)
    alter vcode_post$bit $&level
    let level = supply * (floor(null / 2^$bit) % 2)
    alter vcode_null$bit $&level
  end
  foreach bit 0 1 2 3 4
    let level = supply * (floor(pre / 2^$bit) % 2)
    alter vcode_pre$bit $&level
  end

  * swept tap's stream high, then low
  foreach leg 0 1 2 3
    alter v$tap$leg $&supply
    alter v$complement$leg 0
  end
  op
  let high = v(txp) - v(txn)
  foreach leg 0 1 2 3
    alter v$tap$leg 0
    alter v$complement$leg $&supply
  end
  op
  let low = v(txp) - v(txn)

  * The fill taps carry the same current in both states, so their share of the output cancels
  * in the difference, and half of it is what the code alone adds to either level.
  let output = (high - low) / 2
  let total = main + post + pre + null
  echo "dac $tap $&code $&output $&total" >> dac.txt
  destroy all
  let step = step + 1
end
.endc
.end
