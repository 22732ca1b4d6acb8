* PHOTODIODE AND PAD
* 0.9 A/W diode of 100 fF with its cathode on cathode, which is bonded to vpd; the photocurrent
* source, from the cathode to pd, is the bench's own
.subckt frontend pd pad cathode vdd vss
Cpd cathode pd 100f
Lbond pd pad 400p
XESDUP vdd pad vss diodevdd_2kv
XESDDN vdd pad vss diodevss_2kv
XPAD pad vss cparasitic c=40f
.ends frontend

* DIGITAL PIN
* driven through 1 kOhm from a level that follows vdd; level is 0 or 1
.subckt pin out vdd vss level=0
Edrv drv vss vdd vss {level}
Rsrc drv out 1k
.ends pin

* OUTPUT LOAD
.subckt outload out_p out_n vss
Cp out_p vss 50f
Cn out_n vss 50f
.ends outload
