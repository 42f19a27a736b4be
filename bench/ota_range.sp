output range and input common-mode range of the OTA, from the open-loop gain at each point
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xbias vdd 0 ibias vgp cbp cbn bias_network
xdut vdd 0 inp inn out vgp ibias cbp cbn ota
vinp inp 0 dc 0.55 ac 1
cload out 0 2p

* The servo holds the output at the input plus the shift at DC and leaves
* the loop open at 10 Hz.
vshift out servo 0
lservo servo inn 1g
cservo inn 0 1

.control
set num_threads=1

* output swept from 0.30 V to 0.80 V at 0.55 V common mode
let outputs = 0.3 + 0.01 * vector(51)
let gains = vector(51)
let k = 0
while k < 51
  let shift = outputs[k] - 0.55
  alter vshift dc = $&shift
  ac lin 1 10 10
  let gain = db(v(out))
  let const.gains[k] = gain
  let k = k + 1
end
setplot const

* lowest and highest output within 1 dB of the peak, interpolated
let floor = vecmax(gains) - 1
let peak_index = 0
let k = 0
while k < 51
  if gains[k] > gains[peak_index]
    let peak_index = k
  end
  let k = k + 1
end
let k = peak_index
let going = 1
while going
  let going = 0
  if k > 0
    if gains[k - 1] >= floor
      let k = k - 1
      let going = 1
    end
  end
end
let out_low_v = outputs[k]
if k > 0
  let out_low_v = outputs[k] - 0.01 * (gains[k] - floor) / (gains[k] - gains[k - 1])
end
let k = peak_index
let going = 1
while going
  let going = 0
  if k < 50
    if gains[k + 1] >= floor
      let k = k + 1
      let going = 1
    end
  end
end
let out_high_v = outputs[k]
if k < 50
  let out_high_v = outputs[k] + 0.01 * (gains[k] - floor) / (gains[k] - gains[k + 1])
end
print out_low_v out_high_v

* input common mode swept from 0.35 V to 0.75 V with the output at 0.55 V
let modes = 0.35 + 0.01 * vector(41)
let mode_gains = vector(41)
let k = 0
while k < 41
  let mode = modes[k]
  let shift = 0.55 - mode
  alter vinp dc = $&mode
  alter vshift dc = $&shift
  ac lin 1 10 10
  let gain = db(v(out))
  let const.mode_gains[k] = gain
  let k = k + 1
end
setplot const

let floor = vecmax(mode_gains) - 1
let peak_index = 0
let k = 0
while k < 41
  if mode_gains[k] > mode_gains[peak_index]
    let peak_index = k
  end
  let k = k + 1
end
let k = peak_index
let going = 1
while going
  let going = 0
  if k > 0
    if mode_gains[k - 1] >= floor
      let k = k - 1
      let going = 1
    end
  end
end
let icm_low_v = modes[k]
if k > 0
  let icm_low_v = modes[k] - 0.01 * (mode_gains[k] - floor) / (mode_gains[k] - mode_gains[k - 1])
end
let k = peak_index
let going = 1
while going
  let going = 0
  if k < 40
    if mode_gains[k + 1] >= floor
      let k = k + 1
      let going = 1
    end
  end
end
let icm_high_v = modes[k]
if k < 40
  let icm_high_v = modes[k] + 0.01 * (mode_gains[k] - floor) / (mode_gains[k] - mode_gains[k + 1])
end
print icm_low_v icm_high_v
.endc
.end
