* gm/Cm against VCM: each pair alone on a grid about the hand-over (plus both plateaus); the
* model also in normal mode over 0 V to VDD, with its UGF, where it is cheap. mode_only >= 0
* sweeps that mode alone (a run split across processes)
let grid = vector(19)
let grid[0] = 0.2
let grid[1] = 0.5
let grid[2] = vmax - 0.5
let grid[3] = vmax - 0.2
let dv = vector(15)
let dv[0] = -0.3
let dv[1] = -0.2
let dv[2] = -0.15
let dv[3] = -0.1
let dv[4] = -0.075
let dv[5] = -0.05
let dv[6] = -0.025
let dv[7] = 0
let dv[8] = 0.025
let dv[9] = 0.05
let dv[10] = 0.075
let dv[11] = 0.1
let dv[12] = 0.15
let dv[13] = 0.2
let dv[14] = 0.3
let k = 0
repeat 15
  let grid[k+4] = vhov + dv[k]
  let k = k + 1
end
echo "mode vcm k ugf" > sweep.txt
let nfull = floor(vmax/0.05 + 0.5) + 1
let m = 0
let mend = 3
if xtor = 1
  let m = 1
end
if mode_only >= 0
  let m = mode_only
  let mend = mode_only + 1
end
while m < mend
  let vn = 0
  let vp = 0
  if m = 1
    let vn = vdddp
  end
  if m = 2
    let vp = vdddp
  end
  alter Vtmn dc = $&vn
  alter Vtmp dc = $&vp
  let k = 0
  let npts = 19
  let full = 0
  if m = 0
    let npts = nfull
    let full = 1
  end
  while k < npts
    if full = 1
      let vv = k*0.05
      if vv > vmax
        let vv = vmax
      end
    else
      let vv = grid[k]
    end
    alter Vcm dc = $&vv
    if full = 1
      ac dec 20 10k 1g
      let adb = db(v(out)/(v(inp)-v(inn)))
      meas ac ugfk when adb=0
      meas ac a100k find adb at=100k
      let kk = 2*pi*1e5*10^(a100k/20)
    else
      ac lin 1 100k 100k
      let kk = 2*pi*1e5*mag(v(out)/(v(inp)-v(inn)))
      let ugfk = 0
    end
    echo "$&m $&vv $&kk $&ugfk" >> sweep.txt
    setplot const
    destroy all
    let k = k + 1
  end
  let m = m + 1
end
alter Vtmn dc = 0
alter Vtmp dc = 0
