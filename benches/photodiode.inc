* PHOTODIODE
* The light source ilight feeds lsense from the cathode supply vdd_pd; vlight reads its current.
vlight lsense pdi 0
cpd pdi vdd_pd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p
