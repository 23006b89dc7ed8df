* Logic-domain supply and pin drivers, set by .param speed and trimcode

.param speed=1 trimcode=0 tswitch=1
.param bit4={floor(trimcode/16)}
.param bit3={floor(trimcode/8)-2*floor(trimcode/16)}
.param bit2={floor(trimcode/4)-2*floor(trimcode/8)}
.param bit1={floor(trimcode/2)-2*floor(trimcode/4)}
.param bit0={trimcode-2*floor(trimcode/2)}

vdvdd dvdd 0 {dvdd}

* pins through 1 kOhm from the logic domain
* the speed pin toggles at tswitch, which lies beyond every run but
* mode_switch: a DC source set by the speed param, and a step in series
vspeed speed_dc 0 {speed*dvdd}
vspeedstep speed_drive speed_dc pwl(0 0 {tswitch} 0 {tswitch+2n} {(1-2*speed)*dvdd})
vtrim4 trim4_drive 0 {bit4*dvdd}
vtrim3 trim3_drive 0 {bit3*dvdd}
vtrim2 trim2_drive 0 {bit2*dvdd}
vtrim1 trim1_drive 0 {bit1*dvdd}
vtrim0 trim0_drive 0 {bit0*dvdd}
rspeed speed_drive speed 1k
rtrim4 trim4_drive trim[4] 1k
rtrim3 trim3_drive trim[3] 1k
rtrim2 trim2_drive trim[2] 1k
rtrim1 trim1_drive trim[1] 1k
rtrim0 trim0_drive trim[0] 1k
