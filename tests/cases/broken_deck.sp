* broken_deck: names a model that no library holds, so ngspice fails
r1 a 0 1k
m1 a a 0 0 nokit_nmos w=1u l=1u
v1 a 0 dc 1
.control
op
.endc
.end
