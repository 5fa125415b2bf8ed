Mismatch of the front-end leaves, a fixed-seed Monte Carlo in the kit's models

.control
set num_threads=1
echo "temp leaf stack current sigma_i gm_id sigma_v" > mismatch.tbl

* Every leaf and stack is its own circuit of samples, written here and
* sourced, so that the costly sink stacks are not solved again at the
* points of the other leaves. Each circuit has its own seed, as circuits
* that shared one would draw the same numbers.
let seed = 0

* The samples of a leaf share one gate, set where their mean current is
* the value. A diode replica in each sample needed gmin stepping at every
* point and took 30 minutes a corner. The shared gate moves every sample's
* current together, which changes the spread of the difference between
* the sides only through the small change of gm/ID.
foreach leaf mirror mirror_p pair switch rppd sink
  set stacks = ( 1 )
  set samples = 100
  set currents = ( 0.25e-6 0.5e-6 1e-6 2e-6 4e-6 )
  set top = 2.0
  strcmp is_mirror $leaf mirror
  strcmp is_mirror_p $leaf mirror_p
  strcmp is_pair $leaf pair
  strcmp is_switch $leaf switch
  strcmp is_rppd $leaf rppd
  strcmp is_sink $leaf sink
  if $is_switch = 0
    set currents = ( 0.25e-6 1e-6 4e-6 16e-6 64e-6 )
    set top = 3.3
  end
  if $is_rppd = 0
    set currents = ( 0 )
  end

  * A sink sample is one stack. The spread of the difference of two
  * stacks is the square root of 2 times the spread of one, and 51 stacks
  * give that spread with 50 degrees of freedom, as 50 pairs would with
  * twice the stacks.
  if $is_sink = 0
    set stacks = ( 1 2 4 8 12 16 )
    set samples = 51
    set currents = ( 0.25e-6 0.5e-6 1e-6 2e-6 )
  end

  * The pair's gates are fixed and its tail sets the current, and the rppd
  * segments carry no gate, so neither is located.
  set parts = ( locate measure )
  if $is_pair = 0
    set parts = ( measure )
  end
  if $is_rppd = 0
    set parts = ( measure )
  end

  foreach stack $stacks
    set located = ( )
    foreach part $parts
      strcmp is_locate $part locate
      set count = $samples
      if $is_locate = 0
        set count = 8
      end
      let seed = seed + 1

      * CIRCUIT
      * The gate of the samples, their input difference for the pair, is
      * vdelta plus one of the located levels, chosen by vindex. The pair's
      * tail follows vindex through the values too. A sweep of vdelta
      * inside a sweep of vindex then visits every point of a temperature
      * in one run from the start, each point continuing from the last.
      * rshunt lets Newton converge from the start at most points without
      * gmin stepping.
      * Its currents of at most 3.3 pA are 1e-5 of the smallest value. The
      * default reltol of 1e-3 would leave 4 % of error in the difference
      * of 2 mV that gives the transconductance.
      echo "$leaf samples" > samples.cir
      echo .include corner.spice >> samples.cir
      echo .include cocap_mirror.spice >> samples.cir
      echo .include cocap_mirror_p.spice >> samples.cir
      echo .include cocap_hv_pair.spice >> samples.cir
      echo .include cocap_switch.spice >> samples.cir
      echo .include cocap_rppd_segment.spice >> samples.cir
      echo .option seed=$&seed rshunt=1e12 reltol=1e-5 >> samples.cir
      echo vsupply vdd 0 3.3 >> samples.cir
      echo vindex index 0 0 >> samples.cir
      echo vdelta delta 0 0 >> samples.cir
      set levels = "v(delta) + v(level1)"
      set tails = "$currents[1]"
      let position = 1
      foreach current $currents
        echo vlevel$&position level$&position 0 0 >> samples.cir
        if position > 1
          let below = position - 1
          let from = position - 2
          set levels = "$levels + (v(level$&position) - v(level$&below)) * min(max(v(index) - $&from, 0), 1)"
          set tails = "$tails + ($current - $previous) * min(max(v(index) - $&from, 0), 1)"
        end
        set previous = $current
        let position = position + 1
      end
      echo bgate gate 0 v = $levels >> samples.cir
      echo bcurrent current 0 v = $tails >> samples.cir

      if $is_sink = 0
        * A side is a stack of mirror units from the top to vss, each with
        * both its sides in parallel.
        echo .subckt unit top gate bottom >> samples.cir
        echo x1 top top gate bottom 0 cocap_mirror >> samples.cir
        echo .ends >> samples.cir
        echo .subckt side top gate >> samples.cir
        let unit = 1
        while unit <= $stack
          let above = unit - 1
          set upper = s$&above
          set lower = s$&unit
          if unit = 1
            set upper = top
          end
          if unit = $stack
            set lower = 0
          end
          echo x$&unit $upper gate $lower unit >> samples.cir
          let unit = unit + 1
        end
        echo .ends >> samples.cir
      end

      echo .subckt sample current gate vdd >> samples.cir
      if $is_mirror = 0
        echo xt a b gate 0 0 cocap_mirror >> samples.cir
        echo va a 0 1.0 >> samples.cir
        echo vb b 0 1.0 >> samples.cir
      end
      if $is_mirror_p = 0
        echo e1 common vdd gate 0 -1 >> samples.cir
        echo xt a b common vdd vdd cocap_mirror_p >> samples.cir
        echo va a 0 2.0 >> samples.cir
        echo vb b 0 2.0 >> samples.cir
      end
      if $is_pair = 0
        echo g1 vdd tail current 0 2 >> samples.cir
        echo vcommon common 0 1.2 >> samples.cir
        echo e1 inp common gate 0 0.5 >> samples.cir
        echo e2 inm common gate 0 -0.5 >> samples.cir
        echo xt inp inm a b tail vdd 0 cocap_hv_pair >> samples.cir
        echo va a 0 0.8 >> samples.cir
        echo vb b 0 0.8 >> samples.cir
      end
      if $is_switch = 0
        echo xa a 0 gate vdd vdd 0 cocap_switch >> samples.cir
        echo xb b 0 gate vdd vdd 0 cocap_switch >> samples.cir
        echo va a 0 0.1 >> samples.cir
        echo vb b 0 0.1 >> samples.cir
      end
      if $is_rppd = 0
        echo xa a 0 0 cocap_rppd_segment >> samples.cir
        echo xb b 0 0 cocap_rppd_segment >> samples.cir
        echo va a 0 1 >> samples.cir
        echo vb b 0 1 >> samples.cir
      end
      if $is_sink = 0
        echo xa a gate side >> samples.cir
        echo va a 0 1.2 >> samples.cir
      end
      echo .ends >> samples.cir

      let sample = 1
      while sample <= $count
        echo xs$&sample current gate vdd sample >> samples.cir
        let sample = sample + 1
      end
      echo .end >> samples.cir
      source samples.cir

      * Only the drain currents and the gate are kept, as the plots of
      * all device nodes are large and slow every look-up.
      save gate
      let sample = 1
      while sample <= $count
        set index = "$&sample"
        save i(v.xs{$index}.va)
        if $is_sink <> 0
          save i(v.xs{$index}.vb)
        end
        let sample = sample + 1
      end

      * LOCATE
      * A sweep of the gate in 25 mV steps on a few samples finds the gate
      * of each value, where the log of their mean current crosses the log
      * of the value.
      if $is_locate = 0
        foreach celsius -40 27 85
          option temp=$celsius
          dc vdelta 0.2 $top 0.025
          let total = 0
          let sides = 0
          let sample = 1
          while sample <= $count
            set index = "$&sample"
            let total = total + abs(i(v.xs{$index}.va))
            let sides = sides + 1
            if $is_sink <> 0
              let total = total + abs(i(v.xs{$index}.vb))
              let sides = sides + 1
            end
            let sample = sample + 1
          end
          let logarithm = ln(total / sides)
          foreach current $currents
            let target = ln($current)
            meas dc level when logarithm=$&target
            set located = ( $located $&level )
          end
          destroy
        end
      end

      * MEASURE
      * Every level is run 1 mV below and then 1 mV above, and the two
      * points give each side's current as their mean and its
      * transconductance as their difference. The vectors of a side hold
      * all levels below and then all levels above, so each value is one
      * element of the vectors below.
      if $is_locate <> 0
        let point = 0
        foreach celsius -40 27 85
          option temp=$celsius
          let position = 1
          foreach current $currents
            if $is_pair <> 0
              if $is_rppd <> 0
                let point = point + 1
                set slot = "$&point"
                alter vlevel$&position dc=$located[$slot]
              end
            end
            let position = position + 1
          end
          let values = position - 1
          let last = values - 1
          let first = values
          let final = 2 * values - 1
          dc vindex 0 $&last 1 vdelta -1e-3 1e-3 2e-3
          let step = gate[$&first,$&final] - gate[0,$&last]

          * Mean current of all sides
          let sides = 0
          let sum_current = 0
          let sample = 1
          while sample <= $count
            set index = "$&sample"
            let a = abs(i(v.xs{$index}.va))
            let sum_current = sum_current + (a[0,$&last] + a[$&first,$&final]) / 2
            let sides = sides + 1
            if $is_sink <> 0
              let b = abs(i(v.xs{$index}.vb))
              let sum_current = sum_current + (b[0,$&last] + b[$&first,$&final]) / 2
              let sides = sides + 1
            end
            let sample = sample + 1
          end
          let average = sum_current / sides

          * Spreads
          * A pair sample gives the difference of its sides. A sink sample
          * gives one stack against the mean of all, and the square root
          * of 2 makes that the spread of a difference.
          let sum_i = 0
          let square_i = 0
          let sum_v = 0
          let square_v = 0
          let sum_gm_id = 0
          let terms = 0
          let sample = 1
          while sample <= $count
            set index = "$&sample"
            let a = abs(i(v.xs{$index}.va))
            let below_a = a[0,$&last]
            let above_a = a[$&first,$&final]
            let side_a = (below_a + above_a) / 2
            if $is_sink = 0
              let difference = sqrt(2) * (side_a - average)
              let middle = average
              let slope = abs(above_a - below_a) / step
              let own = side_a
            else
              let b = abs(i(v.xs{$index}.vb))
              let below_b = b[0,$&last]
              let above_b = b[$&first,$&final]
              let side_b = (below_b + above_b) / 2
              let difference = side_a - side_b
              let middle = (side_a + side_b) / 2
              let slope = (abs(above_a - below_a) + abs(above_b - below_b)) / 2 / step
              if $is_pair = 0
                let slope = abs((above_a - above_b) - (below_a - below_b)) / step
              end
              let own = middle
            end
            let relative = difference / middle
            let sum_i = sum_i + relative
            let square_i = square_i + relative * relative
            if $is_rppd <> 0
              let offset = difference / slope
              let sum_v = sum_v + offset
              let square_v = square_v + offset * offset
              let sum_gm_id = sum_gm_id + slope / own
            end
            let terms = terms + 1
            let sample = sample + 1
          end
          let sigma_i = sqrt((square_i - sum_i * sum_i / terms) / (terms - 1))
          let sigma_v = sqrt((square_v - sum_v * sum_v / terms) / (terms - 1))
          let gm_id = sum_gm_id / terms

          * ROWS
          * A single value, as of the rppd, leaves scalars, which take no
          * index.
          let position = 0
          foreach current $currents
            let row_i = sigma_i
            let row_gm_id = gm_id
            let row_v = sigma_v
            let row_current = average
            if values > 1
              let row_i = sigma_i[position]
              let row_gm_id = gm_id[position]
              let row_v = sigma_v[position]
              let row_current = average[position]
            end

            * The mean current must be the value within 10 %. The few samples
            * of the locating sweep leave it about 2 % off.
            if $is_rppd <> 0
              if abs(row_current / $current - 1) > 0.1
                echo "Error: $leaf stack $stack at $celsius C carries $&row_current A, not $current A"
              end
            end
            echo "$celsius $leaf $stack $current $&row_i $&row_gm_id $&row_v" >> mismatch.tbl
            let position = position + 1
          end
          destroy
        end
      end
      remcirc
    end
  end
end
.endc

.end
