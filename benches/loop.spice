KOWSEF loop gains by Tian's method
.include benches/rig.spice

VDD vdd 0 {vdd}
VLNA lna 0 dc {vdd/2}
VCLOCK clock 0 {vdd}
VCLOCKB clockb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOPS AND THEIR BREAK POINTS
set loops = ( input first second driver vcm )
set drivers = ( xdut.xvi.x xdut.xfilter.x1 xdut.xfilter.x2 vout vcm )
set senses = ( xdut.xvi.xs xdut.xfilter.xs1 xdut.xfilter.xs2 xdut.fbo xdut.fbc )
set vprobes = ( v.xdut.xvi.vprobe v.xdut.xfilter.vprobe1 v.xdut.xfilter.vprobe2 v.xdut.vprobeo v.xdut.vprobec )
set iprobes = ( i.xdut.xvi.iprobe i.xdut.xfilter.iprobe1 i.xdut.xfilter.iprobe2 i.xdut.iprobeo i.xdut.iprobec )

save v(vdd) v(xdut.xvi.x) v(xdut.xfilter.x1) v(xdut.xfilter.x2) v(vout) v(vcm)
save v(xdut.xvi.xs) v(xdut.xfilter.xs1) v(xdut.xfilter.xs2) v(xdut.fbo) v(xdut.fbc)
save v.xdut.xvi.vprobe#branch v.xdut.xfilter.vprobe1#branch v.xdut.xfilter.vprobe2#branch
save v.xdut.vprobeo#branch v.xdut.vprobec#branch

* INPUT LEVELS
* The class-AB stages gain most at full swing, so each loop is run at mid-supply and at its 0.5 V extremes.
op
let half = v(vdd) / 2
let lower = half - 0.5
let upper = half + 0.5
set levels = ( $&lower $&half $&upper )
set levelnames = ( low mid high )

foreach j 1 2 3
  alter vlna dc = $levels[$j]
  foreach k 1 2 3 4 5
    alter @$vprobes[$k][acmag] = 1
    ac dec 40 10 100meg
    wrdata loop_{$loops[$k]}_{$levelnames[$j]}_v.txt v($drivers[$k]) v($senses[$k])
    alter @$vprobes[$k][acmag] = 0

    alter @$iprobes[$k][acmag] = 1
    ac dec 40 10 100meg
    wrdata loop_{$loops[$k]}_{$levelnames[$j]}_i.txt $vprobes[$k]#branch
    alter @$iprobes[$k][acmag] = 0
  end
end
.endc
.end
