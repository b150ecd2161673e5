* ----------------------------------------------------------------------------
* sullcvco_coil.spice  -  5 nH spiral network (provisional values)
* ----------------------------------------------------------------------------
.subckt sullcvco_coil tankp tankn vss
rsp   tankp sp     4.25 tc1=3e-3
ls    sp    sn     5n
rsn   sn    tankn  4.25 tc1=3e-3
cp    tankp tankn  100f
coxp  tankp subp   200f
rsip  subp  vss    50
csip  subp  vss    20f
coxn  tankn subn   200f
rsin  subn  vss    50
csin  subn  vss    20f
.ends sullcvco_coil
