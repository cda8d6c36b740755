Lane: the start-up data disturbed the pulse runs
================================================

The first main-tap pulse run sent a lone one in a field of zeros and took its baseline from the same run one word (16 UI) earlier. The lane started from zero volts and sent about 24 UI of ones before the first word reached the driver, because the flops and latches came up holding ones. The far end was still recovering from that run of ones when the lone one arrived, and the two quarter-rate cycles before it differed by 4.9 mV against a pulse of about 110 mV, more than the 2 % that the script allows (tt, transistors, lane script run outside signoff on the blocks of the day).

Cause. The pipeline's stages came up holding ones, and the first words flushed them out only after the leading field of zeros had begun, so every pulse run opened with a long step whose skin-effect tail outlasted that field. Using the level at the near end of the settle run as the field did not help, because the retime flops and the muxes held zeros while the flops and ser16 upstream still held ones, which reached the driver 24 UI after the start.

Fix. The settle run (see the note on the start-up) now sends zeros until they have reached the driver, so every run starts with zeros in every stage and the field of the pulse runs is zeros from the first picosecond. The baseline is the field's last quarter-rate cycle before the pulse, extended, and the run fails when the cycle before it differs by more than 2 % of the pulse. The lone one can then sit in the first word, which saves 16 UI in each pulse run.
