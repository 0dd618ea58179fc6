* operating point at VDD/2: supply current, IBIAS pin and hand-over level, the first rows of
* dc.txt; vhov stays in the const plot for the sweeps
let res = vector(8)
op
let res[0] = -i(vdd)
let res[1] = v(ibias)
if vho < 0
  let res[2] = v(xdut.vcs)
else
  let res[2] = vho
end
setplot const
let iq = res[0]
let vib = res[1]
let vhov = res[2]
echo "name value" > dc.txt
echo "iq $&iq" >> dc.txt
echo "vibias $&vib" >> dc.txt
echo "vho $&vhov" >> dc.txt
