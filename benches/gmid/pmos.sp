gm/ID characterisation of sg13_hv_pmos, W = 5 um

.param length=1e-6
.include corner.spice

* The drain current falls to femtoamperes at the low end of the sweep, far
* below the default abstol of 1 pA, which would end each step short of the
* solution there.
.option abstol=1e-18

* The sources are turned round so that their values are magnitudes, with the
* gate and drain below the source and the bulk above it.
xm d g 0 b sg13_hv_pmos w=5u l={length} ng=1
vd 0 d 1.2
vg 0 g 1.0
vb b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

foreach celsius -40 27 85
  foreach length 0.4e-6 1e-6 2e-6 4e-6 8e-6
    * The model card computes some parameters from l when it is read, so a
    * new length needs a reset rather than an alter of the device.
    alterparam length=$length
    reset
    option temp=$celsius

    * The device values are saved again after each reset. Saved once before
    * the loops, they read wrong numbers after the first reset.
    save g i(vd) @n.xm.nsg13_hv_pmos[gm] @n.xm.nsg13_hv_pmos[gds] @n.xm.nsg13_hv_pmos[cgg]

    foreach vsb 0 0.4 0.8 1.2 1.6 2.0
      alter vb dc=$vsb

      * SATURATION
      alter vd dc=1.2
      dc vg 0.2 3.3 0.02
      let temp = 0*v(g) + $celsius
      let l = 0*v(g) + $length
      let vsb = 0*v(g) + $vsb
      let vgs = -v(g)
      let id = abs(i(vd))
      let id_w = id/5e-6
      * PSP gives gm, gds and cgg of a pmos as positive numbers.
      let gm_id = @n.xm.nsg13_hv_pmos[gm]/id
      let gds_id = @n.xm.nsg13_hv_pmos[gds]/id
      let cgg_w = @n.xm.nsg13_hv_pmos[cgg]/5e-6
      setscale temp
      wrdata sat.tbl l vsb vgs id_w gm_id gds_id cgg_w
      destroy

      * TRIODE
      alter vd dc=0.05
      dc vg 0.2 3.3 0.02
      let temp = 0*v(g) + $celsius
      let l = 0*v(g) + $length
      let vsb = 0*v(g) + $vsb
      let vgs = -v(g)
      let ron_w = 0.05/abs(i(vd))*5e-6
      setscale temp
      wrdata tri.tbl l vsb vgs ron_w
      destroy
    end
  end
end
.endc

.end
