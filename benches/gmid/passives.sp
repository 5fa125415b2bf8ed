Passive characterisation of the rppd segment and the cap_cmim unit

.control
set num_threads=1

foreach corner typ bcs wcs
  * The libraries change with the corner, so each corner has its own netlist.
  * circbyline would be the direct way, but it lowercases the library file
  * name and the kit's cornerRES.lib is then not found.
  echo "passives at $corner" > corner.cir
  echo .lib cornerRES.lib res_$corner >> corner.cir
  echo .lib cornerCAP.lib cap_$corner >> corner.cir
  echo xr a 0 0 rppd w=1u l=20u b=0 >> corner.cir
  echo vr a 0 1 >> corner.cir
  echo xsmall small 0 cap_cmim w=3.82u l=3.82u >> corner.cir
  echo vsmall small 0 dc 0 ac 1 >> corner.cir
  echo xlarge large 0 cap_cmim w=30u l=30u >> corner.cir
  echo vlarge large 0 dc 0 ac 1 >> corner.cir
  echo .end >> corner.cir
  source corner.cir

  * RPPD SEGMENT
  foreach celsius -40 27 85
    option temp=$celsius
    op
    let ohms = -1/i(vr)
    echo rppd $corner $celsius $&ohms >> passives.tbl
    destroy
  end

  * CMIM
  option temp=27
  ac lin 1 100k 100k
  let small = -imag(i(vsmall))/(2*pi*100e3)
  let large = -imag(i(vlarge))/(2*pi*100e3)
  echo cmim $corner 3.82e-6 3.82e-6 $&small >> passives.tbl
  echo cmim $corner 30e-6 30e-6 $&large >> passives.tbl
  destroy
end
.endc

.end
