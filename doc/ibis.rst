IBIS model
==========

``ibis/tunvik.ibs`` is the IBIS view of the transmitter's output. It describes ``txp`` and ``txn`` as two single-ended ``Output`` buffers of one model, ``tunvik_tx``, joined by ``[Diff Pin]``, with the FFE as an ``[Algorithmic Model]`` beside it. Every table comes from ngspice runs of the driver part as transistors (``txdrv`` with its three ``cmlmux4`` and ``txbias``, schematic, no layout), one run of the ``ibis`` bench a corner, and ``python3 -m tunvik.ibis write`` assembles the three corners into the file. The file is generated: edit ``tunvik/ibis.py``, never the file.

Making the file
---------------

``make ibis`` runs the bench at tt, ss and ff in turn and then writes the file::

    signoff sim signoff/tunvik.toml ibis --corner tt --out build/sim/ibis-tt    (and ss, ff)
    python3 -m tunvik.ibis write build/sim/ibis-tt build/sim/ibis-ss build/sim/ibis-ff --out ibis/tunvik.ibs

The bench uses two plain decks. ``benches/ibis_iv.sp`` holds the driver part static, with its streams from the pulse deck's tapered buffers and window 0 open, and either sweeps ``txp`` by a voltage source or puts 100 Ω across the pair for its operating point and AC impedance. ``benches/ibis_wave.sp`` drives the same part with retime-like stream edges and running phases, as the pulse deck does, into a fixture. Each run writes its ``stimulus.spice`` into its own folder beside ``corner.spice`` and ``cells.spice`` (``terminated_high``, ``terminated_low``, ``sweep_high``, ``sweep_low``, ``sweep_off``, ``fixture_ground`` and ``fixture_supply``), so a deck reruns by hand from that folder as the lane's does (see the lane page), for example ``SPICE_USERINIT_DIR=../../../../spice ngspice -b ../../../../../../../benches/ibis_iv.sp`` in ``build/sim/ibis-tt/spec/ibis/tt/sweep_low``. Every run uses the main-only codes of the driver bench (pre 0, main 128, post 0, null 0). The bench prints its figures and writes its tables to ``ibis_CORNER.json`` in the run folder, which the writer reads. In the runs of ``make ibis`` below, ngspice took 87, 92 and 96 CPU seconds at tt, ss and ff, about 60 % of it in the two transients.

The pair shares one tail, so what hangs on ``txn`` moves the current that ``txp`` sees. In a first version of the bench at tt (run into ``build/sim/ibis-ibis-tt`` and since overwritten), ``txn`` sat on a 50 Ω fixture as well and the I-V sweeps held it at its terminated level. The ground fixture then pulled the common mode down to 0.25 V, the off side of the pair conducted 1.6 mA, and the edges ended 40 mV away from what the I-V tables gave into the same fixture. In every run ``txn`` therefore sits on its half of the termination, 50 Ω to the common mode that the terminated pair has at that corner (0.472 V at tt), which is what each pin sees of the 100 Ω in differential use. The edges' end points now agree with the tables within 4.3 mV at every corner.

What each table holds
---------------------

======================  ==============================================================================================
Keyword                 Contents
======================  ==============================================================================================
``[Pulldown]``          pin low (data 0) less the clamps, against Vpin: the on device of the pair and its tail
``[Pullup]``            pin high (data 1) less the clamps, against Vdd − Vpin: the off device's share of the tail
``[GND Clamp]``         pin with every tail off, the current that flows to ground through the devices at the pin
``[POWER Clamp]``       pin with every tail off, the current through the 50 Ω load to vdd, against Vdd − Vpin
``[Ramp]``              20 to 80 % of the rising edge into 50 Ω to ground and of the falling edge into 50 Ω to vdd
``[Rising Waveform]``   201 points at 1 ps into 50 Ω to 0 V and into 50 Ω to vdd (``V_fixture`` given for each column)
``[Falling Waveform]``  the same for the falling edge
``C_comp``              per-side capacitance of the pins in differential mode at 6.25 GHz, the pads left out
======================  ==============================================================================================

Each table has 90 rows from −0.75 to 1.475 V in 25 mV steps, which covers −Vdd to 2 Vdd at every corner. The bench sweeps ``txp`` from −0.85 to 1.55 V in 5 mV steps and reads the tables off the sweep, the pull-up and power-clamp tables at Vpin = Vdd − V of their own corner. The tail-off pin goes into the clamps split by the rail its current flows to, which ngspice gives as the load resistor's own current, so the two clamps add up to the tail-off current at every voltage and nothing is counted twice. A simulator that adds the clamps to the pull-down or pull-up table gets back the pin's whole current in each state.

A current-mode output has no pull-up of its own: the load is there in both states. The load current therefore sits in ``[POWER Clamp]``, and ``[Pullup]`` holds only the off side, a sink of about 0.14 mA at tt. An output resistance or a swing must be read from the whole pin current, clamps included. pyibis-ami's own ``zout`` takes the slopes of the pull-down and pull-up tables alone and gives about 1.6 kΩ for this file. ``tunvik.ibis.read_model`` and ``column_figures`` read the file through pyibis-ami's parser and give each column's swing into 100 Ω, output resistance and ramps from the whole pin.

The waveforms' time column starts 40 ps before the window that carries the edge's first bit opens, the same instant at every corner, so the columns keep their corners' delays. Each edge is settled over the first and last 20 ps of its window: there it may move by 2 % of its step more than the line moved over the quarter-rate cycle before the window, and the start's mean must lie within 2 % of the step of that cycle's mean. The held line carries the muxes' handover ripple at the quarter rate, which reached 14 mV peak to peak, 7 % of the step, in the fixture to the supply at ss once the tap pairs grew to 11 fins a unit, and a line that moves by more than a tenth of the step over that cycle is refused.

Corners and columns
-------------------

=======  ======  ========  ======  ==========  ==============================
Column   Corner  Vdd       Temp.   rfac, cfac  Role
=======  ======  ========  ======  ==========  ==============================
typ      tt      0.700 V   25 °C   1.0         typical
min      ss      0.665 V   105 °C  1.2         weak and slow: least current
max      ff      0.735 V   −20 °C  0.8         strong and fast: most current
=======  ======  ========  ======  ==========  ==============================

For a current-mode output the weak corner is also the one with the highest load resistance, since IREF scales as 1/rfac. The min column has the least pull-down current, swing and slew, and the highest output resistance. ``[Voltage Range]`` and ``[Temperature Range]`` follow the same columns.

Pads and package
----------------

The channel cell holds the 200 fF·cfac pad at each end as well as the package and trace, so the IBIS file leaves them out: ``C_comp`` is the die's own capacitance without the pad, and ``[Package]`` gives R_pkg, L_pkg and C_pkg as 0. A simulation that uses this file must therefore place the channel cell's pads (or its own pads and package) after it. Counting the pad here too would add 200 fF per side twice.

``C_comp`` comes from the AC impedance of the terminated pair in the high and low states, with 1 A between ``txp`` and ``txn``, as in the channel fit's measurement of the driver. The larger of the two states is written (they agree to 0.01 fF). At the main-only codes it is 59.5 fF at tt (36.4 fF with the former 7-fin tap pairs), against the 79 fF that the channel bench assumes for the trained codes, where the post and pre pairs carry current and add their own charge.

Algorithmic model and differential pins
---------------------------------------

``[Diff Pin]`` pairs ``txp`` with ``txn`` with no skew between them. Its ``vdiff`` is 0.175 V, half of the specification's 0.35 Vppd main-only swing. ``[Algorithmic Model]`` names ``tunvik_tx.so`` and ``tunvik_tx.ami`` by bare file name. The parameter file is ``ami/tunvik_tx.ami`` and ``make ami`` builds the library into ``build/ami``, and a simulator needs both beside the ``.ibs`` file.

Results
-------

Schematic (transistors), from the ``ibis`` bench with ``--out build/sim/ibis-tt`` and likewise ``ibis-ss`` and ``ibis-ff`` (the runs of ``make ibis`` that wrote the committed file, on the circuits of commit bddf93d). The swing and output resistance are solved from the tables with 100 Ω across the pair. The direct swing is the terminated operating point of the same deck, and the driver bench's figure is its settled transient level (runs m2-drv-tt, -ss and -ff, the driver page).

=======================================  ========  ========  ========
Figure                                   tt        ss        ff
=======================================  ========  ========  ========
Pull-down current at Vpin = Vdd          9.12 mA   7.54 mA   11.47 mA
Pull-up (off side) at Vdd − Vpin = 0     0.145 mA  0.162 mA  0.196 mA
Output resistance, per pin               45.5 Ω    54.3 Ω    35.9 Ω
Swing into 100 Ω, tables, Vppd           0.4382    0.3909    0.4883
Swing, terminated operating point, Vppd  0.4384    0.3910    0.4886
Swing, driver bench, Vppd                0.433     0.385     0.486
Ramp, rising into 50 Ω to ground, V/ns   10.4      7.1       14.7
Ramp, falling into 50 Ω to vdd, V/ns     20.0      13.9      27.4
C_comp                                   59.5 fF   59.2 fF   65.0 fF
Edge end points against the tables       2.8 mV    5.9 mV    0.6 mV
=======================================  ========  ========  ========

The rising ramp is lower than the falling one in V/ns because it spans the smaller step. Into 50 Ω to ground the low pin sits near 0.19 V, where the on device leaves saturation and sinks less. Both ramps are slower than with the 7-fin tap pairs (13.9 and 20.1 V/ns rising and falling at tt), whose gates the muxes charged faster and whose drains loaded the pins less.

``tests/test_ibis.py`` parses the committed file with pyibis-ami's ``parse_ibis_file`` (it parses with no warning), checks the model, pins, diff pin, the three columns of every table and their order, and holds the table measurements to known answers on synthetic pins.

Limits of the model
-------------------

Two single-ended buffers cannot show the shared tail: the tables hold ``txn`` on half of the termination, so a load far from 100 Ω across the pair (a pin shorted or left open) is not described. The tables are taken at main-only codes. With de-emphasis the tail current is split over the pairs and the FFE is the algorithmic model's part, so the analog tables do not change with the codes. pyibis-ami refers every column's pull-up and power-clamp tables to the typical supply, while IBIS refers the min and max columns to their own ``[Voltage Range]`` values. ``read_model`` uses each column's own supply. The file has been checked with pyibis-ami's parser only, since no IBIS golden parser is installed here.
