* BDA start-up bench
* ----------------------------------------------------------------------------
* startup.sp  Tail current after supply ramps and a dir toggle
* ----------------------------------------------------------------------------

* The supply rises from 0 to vdd in tramp. With dirhigh = 1 dir rises with it,
* with dirhigh = 0 it stays at 0. dir is toggled tsettle after the end of the
* ramp and left for another tsettle. The dc values are the operating point of
* the direction that the ramp starts in. The control block sets every one of
* these parameters before each run.
.param tramp=1u dirhigh=1 tsettle=5u tedge=1n
Vcc  vcc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdir dir 0 dc {vdd*dirhigh} pwl(0 0 {tramp} {vdd*dirhigh} {tramp+tsettle} {vdd*dirhigh} {tramp+tsettle+tedge} {vdd-vdd*dirhigh})
Xdut a_p a_n b_p b_n dir vcc 0 bda

* Gear integration. In an ngspice-45 run of this deck on the draft bias at
* slow_cold with the trapezoidal rule and 200 ns steps, the drop 20 us after
* the toggle of a 1 ms run stood 0.3 percent off the .op value, a ringing
* error that Gear or 10 ns steps took below 1e-5.
.option method=gear

.control
* Only Rcm feeds load_ct, and its current leaves through the collectors alone,
* so the drop across it is the on pair's collector current times Rcm. Every
* share below is a ratio of two drops, so Rcm's value drops out.
*
* tsettle must cover the slowest settling after an edge. In ngspice-45 runs
* of this deck on the draft bias at every corner and crossing, at 1.14 V and
* 1.2 V, the drop 0.5 us after each edge was within 2e-4 of its value at
* 5 us, so 5 us is ten times that.
set tsettle = 5u
set tedge = 1n

* Vectors stay in the plot that made them, so every value that must outlive
* a run is copied into the const plot, which every later plot can read.
setplot const
let least = 1e99
let most = 0

* ---- Operating points ----------------------------------------------------------
foreach high 1 0
  if $high = 1
    set side = fwd
  else
    set side = rev
  end
  alterparam dirhigh = $high
  reset
  op
  let drop = v(vcc) - v(xdut.load_ct)
  let drop_op_{$side}_mv = 1000*drop
  print drop_op_{$side}_mv
  set run = $curplot
  setplot const
  let drop_op_{$side} = {$run}.drop

  * A dead reference at .op would make every share large, so a drop that
  * is not positive voids the run.
  let value = drop_op_{$side}
  if value le 0
    echo Error: the $side operating point carries no tail current
    quit 1
  end
end

* ---- Ramps and toggles -----------------------------------------------------------
* Steps are held to a hundredth of the ramp and to at most 1 us. The 1 us ramp
* failed to converge in the reference HBTs at typ with the trapezoidal rule and
* steps of 200 ns, and the 1 ms ramp with dir low in QPB at res_high_hbt_fast
* on the stand-in with steps of 10 us.
foreach ramp 1u 1m
  foreach high 1 0
    if $high = 1
      set first = fwd
      set second = rev
    else
      set first = rev
      set second = fwd
    end
    let step = $ramp/100
    if step gt 1u
      let step = 1u
    end
    let time_toggle = $ramp + $tsettle
    let time_end = time_toggle + $tsettle
    let time_stop = time_end + step
    set tmax = "$&step"
    set t_toggle = "$&time_toggle"
    set t_end = "$&time_end"
    set t_stop = "$&time_stop"

    alterparam tramp = $ramp
    alterparam dirhigh = $high
    alterparam tsettle = $tsettle
    alterparam tedge = $tedge
    reset
    tran $tmax $t_stop 0 $tmax
    let drop = v(vcc) - v(xdut.load_ct)
    meas tran drop_ramp_{$ramp}_{$first} find drop at=$t_toggle
    meas tran drop_toggle_{$ramp}_{$second} find drop at=$t_end
    set run = $curplot
    setplot const
    let ramp_{$ramp}_{$first}_ratio = {$run}.drop_ramp_{$ramp}_{$first} / drop_op_{$first}
    let toggle_{$ramp}_{$second}_ratio = {$run}.drop_toggle_{$ramp}_{$second} / drop_op_{$second}
    print ramp_{$ramp}_{$first}_ratio
    print toggle_{$ramp}_{$second}_ratio
    let share_ramp = ramp_{$ramp}_{$first}_ratio
    let share_toggle = toggle_{$ramp}_{$second}_ratio
    if share_ramp lt least
      let least = share_ramp
    end
    if share_toggle lt least
      let least = share_toggle
    end
    if share_ramp gt most
      let most = share_ramp
    end
    if share_toggle gt most
      let most = share_toggle
    end
  end
end

* ---- Result ----------------------------------------------------------------------
* A settled drop more than 1/0.95 of the .op one means that the .op found
* another, lower solution, which cannot be the reference of the share.
setplot const
let tail_ratio = least
let tail_ratio_max = most
print tail_ratio
print tail_ratio_max
if tail_ratio_max gt 1/0.95
  echo Error: a settled tail current is more than 1/0.95 of its .op value, so the .op is not the live state
  quit 1
end
.endc
