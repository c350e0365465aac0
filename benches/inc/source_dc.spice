* DC source of the gain-2 bench, 50 ohm per side
.param vcm_source=0.9 vid=0
vsigp srcp 0 {vcm_source + vid/2}
vsign srcn 0 {vcm_source - vid/2}
rsigp srcp sigp 50
rsign srcn sign 50
