Bandgap core VREF and I R2 against the TC code at 27 C, ideal amplifier

* Each step sets every switch, so the code that params.sp gives does not matter.
.include core.sp

* The default solver can stall for minutes in gmin stepping on the segment chains, KLU does not
.options klu
.options temp=27
.csparam switch_on = {switch_on}
.csparam switch_off = {switch_off}

.control
set num_threads=1
let code = 0
while code <= 7

  * Enable groups 1 to code, disable the others
  foreach group 1 2 3 4 5 6 7
    if $group <= code
      alter ron$group = switch_on
      alter roff$group = switch_off
    else
      alter ron$group = switch_off
      alter roff$group = switch_on
    end
  end
  op

  * I R2 from R2B's own current and voltage
  let v = v(vref)
  let vbg = i(via) * v(b) / i(vr2b)
  echo "code = $&code"
  echo "vref = $&v"
  echo "vbg = $&vbg"
  let code = code + 1
end
.endc
.end
