* lpf bench: transimpedance from the pump output to VTUNE
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

* unit AC current from the pump, 1.5 pF of varactor on VTUNE
Iac   0 cpout dc 0 ac 1
Rdc   cpout 0 1g
Xlpf  0 cpout vtune lpf
Cvar  vtune 0 1.5p

.control
set num_threads=1
ac dec 50 10k 1g
meas ac z_100k_kohm find vm(vtune) at=100e3
meas ac z_600k_kohm find vm(vtune) at=600e3
meas ac z_4m_ohm    find vm(vtune) at=4e6
meas ac ph_4m_deg   find vp(vtune) at=4e6
meas ac z_100m_ohm  find vm(vtune) at=100e6
let z_100k_kohm = z_100k_kohm/1e3
let z_600k_kohm = z_600k_kohm/1e3
let ph_4m_deg = ph_4m_deg*180/pi
print z_100k_kohm z_600k_kohm z_4m_ohm ph_4m_deg z_100m_ohm
.endc
.end
