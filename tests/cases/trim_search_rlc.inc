* The deck sets inductance, c0, cu and msb, the weight of the top bit in units of cu.
vsup vdd 0 1.8
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
* series R, parallel LC to ground per leg; C = C0 + code*Cu through the trim voltages
rp inp outp 10k
lp outp 0 {inductance}
cp outp 0 {c0}
mp0 outp trim0 cp0 0 switch w=100u l=1u
cp0 cp0 0 {1*cu}
mp1 outp trim1 cp1 0 switch w=100u l=1u
cp1 cp1 0 {2*cu}
mp2 outp trim2 cp2 0 switch w=100u l=1u
cp2 cp2 0 {4*cu}
mp3 outp trim3 cp3 0 switch w=100u l=1u
cp3 cp3 0 {8*cu}
mp4 outp trim4 cp4 0 switch w=100u l=1u
cp4 cp4 0 {msb*cu}
rn inn outn 10k
ln outn 0 {inductance}
cn outn 0 {c0}
mn0 outn trim0 cn0 0 switch w=100u l=1u
cn0 cn0 0 {1*cu}
mn1 outn trim1 cn1 0 switch w=100u l=1u
cn1 cn1 0 {2*cu}
mn2 outn trim2 cn2 0 switch w=100u l=1u
cn2 cn2 0 {4*cu}
mn3 outn trim3 cn3 0 switch w=100u l=1u
cn3 cn3 0 {8*cu}
mn4 outn trim4 cn4 0 switch w=100u l=1u
cn4 cn4 0 {msb*cu}
.model switch nmos level=1 vto=0.5 kp=1e-3
