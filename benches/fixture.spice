.subckt reference_buffers vrefp vrefn vcm vcmi vss
* bench buffers of a few ohms with decoupling, carrying the ladder current
vrefp rp vss 0.85
rrefp rp vrefp 2
crefp vrefp vss 100p
vrefn rn vss 0.35
rrefn rn vrefn 2
crefn vrefn vss 100p
vcm rc vss 0.6
rcm rc vcm 2
ccm vcm vss 100p
vcmi ri vss 0.3
rcmi ri vcmi 2
ccmi vcmi vss 100p
.ends

.subckt next_stage outp outn vcm
* sampling capacitors of the next stage, 0.4 pF a side
xcp outp vcm cap_cmim w=16.3u l=16.3u
xcn outn vcm cap_cmim w=16.3u l=16.3u
.ends
