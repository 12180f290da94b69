* static pins through 1 kohm: range1, range0 pick the range code, pdown = 1 powers down
vrange1 range1drive 0 {range1*vdd}
rrange1 range1drive rng1 1k
vrange0 range0drive 0 {range0*vdd}
rrange0 range0drive rng0 1k
vpdown pdowndrive 0 {pdown*vdd}
rpdown pdowndrive pd 1k
* auto low through 1 kohm: the pins select the range
vauto autodrive 0 0
rauto autodrive auto 1k
