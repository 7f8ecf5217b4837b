Bandgap core VREF against temperature, ideal amplifier

.include core.sp

* The default solver can stall for minutes in gmin stepping on the segment chains, KLU does not
.options klu

.control
set num_threads=1
dc temp -40 125 5

* Print every point, the temperature first
let count = length(v(vref))
let index = 0
let celsius = "temp-sweep"
let branch = i(via)
while index < count
  let t = celsius[index]
  let v = v(vref)[index]
  let va = v(a)[index]
  let i = branch[index]
  echo "temp = $&t"
  echo "vref = $&v"
  echo "vbe1 = $&va"
  echo "branch = $&i"
  let index = index + 1
end

* Source drop at both ends of the range, to show the cascodes saturated
let vsd_main = v(vdd) - v(sa)
let vsd_cascode = v(sa) - v(a)
let first = vsd_main[0]
let last = vsd_main[count - 1]
echo "vsd_main_cold = $&first"
echo "vsd_main_hot = $&last"
let first = vsd_cascode[0]
let last = vsd_cascode[count - 1]
echo "vsd_cascode_cold = $&first"
echo "vsd_cascode_hot = $&last"
.endc
.end
