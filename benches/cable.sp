* cable loss, matched at both ends
.include $ROOT/benches/include/pmt.sp
.include $ROOT/benches/include/levels.sp

Vsource src 0 dc 0 ac 2
Rsource src A 50

Xcable A B cable

Rload B 0 50

.control
ac lin 1 10meg 10meg
let loss = -vdb(b)
echo "loss_10mhz_db = $&loss"
ac lin 1 30meg 30meg
let loss = -vdb(b)
echo "loss_30mhz_db = $&loss"
ac lin 1 100meg 100meg
let loss = -vdb(b)
echo "loss_100mhz_db = $&loss"
.endc
.end
