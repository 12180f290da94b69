* photodiode: 0.1 pF junction and 0.15 pF pad, cathode on the TIA input
.subckt photodiode cathode anode
cjunction cathode anode 0.1p
cpad cathode anode 0.15p
.ends photodiode

* the large photodiode for the mid range: 0.5 pF junction, the same pad
.subckt photodiode_large cathode anode
cjunction cathode anode 0.5p
cpad cathode anode 0.15p
.ends photodiode_large
