* coil
.subckt coil p n ct
* Off-cell inductor: the kit has no inductor model, so ideal L, R and C stand for it at every corner
lp p rp 0.75n
rp rp ct 1.9
ln n rn 0.75n
rn rn ct 1.9
cp p 0 40f
cn n 0 40f
.ends
