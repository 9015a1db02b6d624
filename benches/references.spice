* BENCH REFERENCES
.param vrefp=1.3 vrefn=0.5 vcm=0.9
vrefp refp 0 {vrefp}
rrefp refp vrefp 100
vrefn refn 0 {vrefn}
rrefn refn vrefn 100
vcm cm 0 {vcm}
rcm cm vcm 100
iref 0 iref 10u
riref iref 0 10meg
ciref iref 0 1p
