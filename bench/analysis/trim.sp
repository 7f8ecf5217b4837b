Bandgap core trimmed at 27 C by the engine's TC rule, then swept over temperature

* Each trial sets every switch, so the code that params.sp gives does not matter.
.include core.sp

* The default solver can stall for minutes in gmin stepping on the segment chains, KLU does not
.options klu
.options temp=27
.csparam switch_on = {switch_on}
.csparam switch_off = {switch_off}
.csparam vtc = {vtc}

.control
set num_threads=1

* Try each bit from the MSB, keep it while VREF stays below VTC
let code = 0
foreach bit 4 2 1
  let trial = code + $bit
  foreach group 1 2 3 4 5 6 7
    if $group <= trial
      alter ron$group = switch_on
      alter roff$group = switch_off
    else
      alter ron$group = switch_off
      alter roff$group = switch_on
    end
  end
  op
  if v(vref) < vtc
    let code = trial
  end
end
echo "code = $&code"

* Set the kept code and sweep
foreach group 1 2 3 4 5 6 7
  if $group <= code
    alter ron$group = switch_on
    alter roff$group = switch_off
  else
    alter ron$group = switch_off
    alter roff$group = switch_on
  end
end
dc temp -40 125 5
let count = length(v(vref))
let index = 0
let celsius = "temp-sweep"
let q2 = i(vq2)
while index < count
  let t = celsius[index]
  let v = v(vref)[index]
  let i = q2[index]
  echo "temp = $&t"
  echo "vref = $&v"
  echo "q2_current = $&i"
  let index = index + 1
end
.endc
.end
