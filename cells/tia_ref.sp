* tia_ref: supply divider to vdd/6, held low-impedance for a window after power-down
.subckt tia_ref vdd vss ref pd
* lower leg: 4 of 24 units, vdd/6 by count
* unit rhigh 0.5u x 100u: 238 squares, 324k
xrlower1 ref lower1 vss rhigh w=0.5u l=100u b=0
xrlower2 lower1 lower2 vss rhigh w=0.5u l=100u b=0
xrlower3 lower2 lower3 vss rhigh w=0.5u l=100u b=0
xrlower4 lower3 vss vss rhigh w=0.5u l=100u b=0
* upper leg: 20 units; 7.8M in all, 0.26u at ff_hot
xrupper1 vdd upper1 vss rhigh w=0.5u l=100u b=0
xrupper2 upper1 upper2 vss rhigh w=0.5u l=100u b=0
xrupper3 upper2 upper3 vss rhigh w=0.5u l=100u b=0
xrupper4 upper3 upper4 vss rhigh w=0.5u l=100u b=0
xrupper5 upper4 upper5 vss rhigh w=0.5u l=100u b=0
xrupper6 upper5 upper6 vss rhigh w=0.5u l=100u b=0
xrupper7 upper6 upper7 vss rhigh w=0.5u l=100u b=0
xrupper8 upper7 upper8 vss rhigh w=0.5u l=100u b=0
xrupper9 upper8 upper9 vss rhigh w=0.5u l=100u b=0
xrupper10 upper9 upper10 vss rhigh w=0.5u l=100u b=0
xrupper11 upper10 upper11 vss rhigh w=0.5u l=100u b=0
xrupper12 upper11 upper12 vss rhigh w=0.5u l=100u b=0
xrupper13 upper12 upper13 vss rhigh w=0.5u l=100u b=0
xrupper14 upper13 upper14 vss rhigh w=0.5u l=100u b=0
xrupper15 upper14 upper15 vss rhigh w=0.5u l=100u b=0
xrupper16 upper15 upper16 vss rhigh w=0.5u l=100u b=0
xrupper17 upper16 upper17 vss rhigh w=0.5u l=100u b=0
xrupper18 upper17 upper18 vss rhigh w=0.5u l=100u b=0
xrupper19 upper18 upper19 vss rhigh w=0.5u l=100u b=0
xrupper20 upper19 ref vss rhigh w=0.5u l=100u b=0
* 5.4p on 1.08M source: 45k at ff_hot
* drawn over the rhigh array as 105.45u x 34.14u, the area of 60u x 60u
xcref ref vss cap_cmim w=105.45u l=34.14u

* fast-settle divider: the same 20:4 count in rppd, 24 x 10 kohm
* 5-7 uA while on, a third of the supply's 1% band; 33k Thevenin on 5.4p is 0.19 us
* 1u wide to match the rhigh divider: 0.7 mV sd, against 0.9 mV at 0.5u
* top switch: 0.14-0.29 kohm in the upper leg lowers the tap by at most 0.25 mV
xmfasttop fasttop topb vdd vdd sg13_lv_pmos w=10u l=0.13u
xrfastupper1 fasttop fastupper1 vss rppd w=1u l=38.8u b=0
xrfastupper2 fastupper1 fastupper2 vss rppd w=1u l=38.8u b=0
xrfastupper3 fastupper2 fastupper3 vss rppd w=1u l=38.8u b=0
xrfastupper4 fastupper3 fastupper4 vss rppd w=1u l=38.8u b=0
xrfastupper5 fastupper4 fastupper5 vss rppd w=1u l=38.8u b=0
xrfastupper6 fastupper5 fastupper6 vss rppd w=1u l=38.8u b=0
xrfastupper7 fastupper6 fastupper7 vss rppd w=1u l=38.8u b=0
xrfastupper8 fastupper7 fastupper8 vss rppd w=1u l=38.8u b=0
xrfastupper9 fastupper8 fastupper9 vss rppd w=1u l=38.8u b=0
xrfastupper10 fastupper9 fastupper10 vss rppd w=1u l=38.8u b=0
xrfastupper11 fastupper10 fastupper11 vss rppd w=1u l=38.8u b=0
xrfastupper12 fastupper11 fastupper12 vss rppd w=1u l=38.8u b=0
xrfastupper13 fastupper12 fastupper13 vss rppd w=1u l=38.8u b=0
xrfastupper14 fastupper13 fastupper14 vss rppd w=1u l=38.8u b=0
xrfastupper15 fastupper14 fastupper15 vss rppd w=1u l=38.8u b=0
xrfastupper16 fastupper15 fastupper16 vss rppd w=1u l=38.8u b=0
xrfastupper17 fastupper16 fastupper17 vss rppd w=1u l=38.8u b=0
xrfastupper18 fastupper17 fastupper18 vss rppd w=1u l=38.8u b=0
xrfastupper19 fastupper18 fastupper19 vss rppd w=1u l=38.8u b=0
xrfastupper20 fastupper19 fasttap vss rppd w=1u l=38.8u b=0
xrfastlower1 fasttap fastlower1 vss rppd w=1u l=38.8u b=0
xrfastlower2 fastlower1 fastlower2 vss rppd w=1u l=38.8u b=0
xrfastlower3 fastlower2 fastlower3 vss rppd w=1u l=38.8u b=0
xrfastlower4 fastlower3 vss vss rppd w=1u l=38.8u b=0
* tap switch 0.5u: 2-4 kohm, small beside 33k; half the charge of 1u on ref
xmfasttap ref window fasttap vss sg13_lv_nmos w=0.5u l=0.13u

* window timing
* smallest inverter: it drives only the 2.6M delay chain and two weak gates
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u
* 8 units of the reference array, 2.6M, on 2.25p: RC 5.8 us. The window ends
* at 0.4-0.5 RC, 1.5 us at ff_hot to 5.1 us at ss_cold; rhigh is lowest
* where the vbp filter is quickest, so the window tracks the tail turn-on
xrdelay1 pdb delay1 vss rhigh w=0.5u l=100u b=0
xrdelay2 delay1 delay2 vss rhigh w=0.5u l=100u b=0
xrdelay3 delay2 delay3 vss rhigh w=0.5u l=100u b=0
xrdelay4 delay3 delay4 vss rhigh w=0.5u l=100u b=0
xrdelay5 delay4 delay5 vss rhigh w=0.5u l=100u b=0
xrdelay6 delay5 delay6 vss rhigh w=0.5u l=100u b=0
xrdelay7 delay6 delay7 vss rhigh w=0.5u l=100u b=0
xrdelay8 delay7 delay vss rhigh w=0.5u l=100u b=0
* drawn over the fast divider and the logic as 103.85u x 14.42u,
* the area of 38.7u x 38.7u within 0.02%
xcdelay delay vss cap_cmim w=103.85u l=14.42u
* reset at once on power-down, so a short pd pulse still gives a whole window
xmreset delay pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* weak gates, 0.15u/2u
* Keep these long. delay crosses the threshold over microseconds and the edges
* after it stay slow, so the gates conduct through as the window ends, and that
* current adds to the supply's, which must already sit within 1% of its final value
xsensep lateb delay vdd vdd sg13_lv_pmos w=0.15u l=2u
xsensen lateb delay vss vss sg13_lv_nmos w=0.15u l=2u
xlatep late lateb vdd vdd sg13_lv_pmos w=0.15u l=2u
xlaten late lateb vss vss sg13_lv_nmos w=0.15u l=2u
xlate2p lateb2 late vdd vdd sg13_lv_pmos w=0.15u l=2u
xlate2n lateb2 late vss vss sg13_lv_nmos w=0.15u l=2u

* topb = nand(pdb, lateb2), window = nor(topb, late)
* The top switch closes before the tap and opens after it, so ref never hangs
* on the lower leg alone, 40 kohm to vss, for a gate delay
xtopp1 topb pdb vdd vdd sg13_lv_pmos w=0.15u l=2u
xtopp2 topb lateb2 vdd vdd sg13_lv_pmos w=0.15u l=2u
xtopn1 topb pdb topmid vss sg13_lv_nmos w=0.15u l=2u
xtopn2 topmid lateb2 vss vss sg13_lv_nmos w=0.15u l=2u
xwindowp1 windowmid topb vdd vdd sg13_lv_pmos w=0.15u l=2u
xwindowp2 window late windowmid vdd sg13_lv_pmos w=0.15u l=2u
xwindown1 window topb vss vss sg13_lv_nmos w=0.15u l=2u
xwindown2 window late vss vss sg13_lv_nmos w=0.15u l=2u
.ends tia_ref
