# es_cp: up/down mismatch above 3 % at the compliance edges

**Symptom.** The pump bench at tt, 25 C gave 6.1 % mismatch at code 7 with vctrl = 0.55 V (up 100.4 uA,
down 106.6 uA). The replica node sat 16 mV below vctrl.

**Cause.** The replica amplifier had too little gain (l = 20n input pair, l = 40n loads) to hold the
replica node at vctrl once the up source runs with 0.1 V across it and the down source gains 5 % from
channel-length modulation.

**Fix, partial.** The input pairs now use l = 40n and the mirror loads l = 80n: 4.3 % worst (code 7 at
0.55 V, and code 0 at 0.15 V). The row is not yet met. The next step is a second gain stage or a
cascode load in the replica amplifier, or a replica source sized for the 0.55 V headroom.

**Shown by.** The pump bench at tt after the change: pump_mismatch_pct = 4.28.
