front-end bridge phase against frequency and temperature by ac analysis

* differential ac drive through the phasegen's output resistance
.param r_drive=80
vdd vdd 0 {vdd}
vcm cm 0 {0.5*vdd}
vac_p acp 0 dc {0.5*vdd} ac 1
vac_n acn 0 dc {0.5*vdd} ac 1 180
rdrive_p acp drive_p {r_drive}
rdrive_n acn drive_n {r_drive}

* demodulation held in one state
vdm demod 0 {vdd}
vdmn demod_n 0 0

xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend

* virtual grounds and ota outputs as ac grounds at the common-mode level
vvg_p vg_p cm 0
vvg_n vg_n cm 0
vota_p ota_p cm 0
vota_n ota_n cm 0
rint_p int1p cm 1g
rint_n int1n cm 1g

.control
* point list
compose temps values 27 27
compose drives values 80 80
let count = 1

let k = 0
while k < count
  let celsius = temps[k]
  let resistance = drives[k]
  option temp = $&celsius
  alter rdrive_p = $&resistance
  alter rdrive_n = $&resistance
  ac lin 12 380k 660k
  let current = i(vvg_p) - i(vvg_n)
  let phase = cph(current)
  let freq = real(frequency)
  let magnitude = mag(current)
  let j = 0
  while j < length(freq)
    let f_j = freq[j]
    let p_j = phase[j]
    let m_j = magnitude[j]
    echo bridge $&celsius $&f_j $&p_j $&m_j
    let j = j + 1
  end
  let k = k + 1
end
.endc

.end
