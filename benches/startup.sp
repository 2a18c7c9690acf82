start-up of the whole circuit after a 10 us supply ramp
.include benches/macro.sp
.options klu
.param ofs=128 gain=2048
.param tstep=2.5n
.csparam tstep={tstep}
.csparam vdd={vdd}

vsupply vdd 0 pwl(0 0 10u {vdd})

.control
save v(fout) v(vdd) v(xdut.iosc) v(vref) v(xdut.xosc.dis)

* The run is paused every 2 us from 20 us on and ends once the last ten output periods have
* settled: the means of the last five and the five before agree within 0.2 %, and none of the
* ten lies more than 2 % from their mean. Too few edges leave the run going to 65 us.
let half = vdd / 2
let check = 20u
let finish = 65u
stop when time > $&check
tran $&tstep $&finish
let now = time[length(time) - 1]
while now lt finish - tstep
  let last = length(time) - 1
  let out = v(fout)
  let t0 = time[0, last - 1]
  let t1 = time[1, last]
  let v0 = out[0, last - 1]
  let v1 = out[1, last]
  let up = (v0 le half) * (v1 gt half)
  let rises = up * (t0 + (half - v0) * (t1 - t0) / ((v1 - v0) * up + 1 - up))
  let later = vecmax(rises)
  let periods = vector(10)
  let index = 0
  while index lt 10
    let rise = vecmax(rises * (rises lt later - 1n))
    let periods[index] = later - rise
    let later = rise
    let index = index + 1
  end
  let recent = mean(periods[0, 4])
  let earlier = mean(periods[5, 9])
  let settled = 0
  if vecmin(periods) gt 0
    if abs(recent / earlier - 1) lt 2m
      if vecmax(abs(periods / mean(periods) - 1)) lt 20m
        let settled = 1
      end
    end
  end
  if settled
    echo settled at $&now
    break
  end
  delete all
  let check = now + 2u
  stop when time > $&check
  resume
  let now = time[length(time) - 1]
end

let ramp = v(xdut.iosc)
let vref = v(vref)
let dis = v(xdut.xosc.dis)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(fout) v(vdd) ramp vref dis
.endc
.end
