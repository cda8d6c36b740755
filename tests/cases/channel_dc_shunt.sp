* Test channel with a DC path to ground: 10 ohm in series and 400 ohm to ground on each side.
* The channel bench's DC deck must read 0.9 V / 410 ohm into its ground pin.

.subckt channel inp inn outp outn vss
Rp inp outp 10
Rp_ground outp vss 400
Rn inn outn 10
Rn_ground outn vss 400
.ends channel
