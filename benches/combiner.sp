sulharmix combiner sequence response at the IF
.option num_threads=1

* one copy driven by the wanted sequence (Q leads I), one by the image sequence
vwip wip 0 dc 0.6 ac 0.5 0
vwqp wqp 0 dc 0.6 ac 0.5 90
vwin win 0 dc 0.6 ac 0.5 180
vwqn wqn 0 dc 0.6 ac 0.5 270
xwanted wip wqp win wqn wop won 0 sulharmix_combiner
rwload wop won 10k
cwload wop won 1p

vuip uip 0 dc 0.6 ac 0.5 0
vuqp uqp 0 dc 0.6 ac 0.5 270
vuin uin 0 dc 0.6 ac 0.5 180
vuqn uqn 0 dc 0.6 ac 0.5 90
xunwanted uip uqp uin uqn uop uon 0 sulharmix_combiner
ruload uop uon 10k
cuload uop uon 1p

.control
set num_threads=1
ac lin 1 16meg 16meg
let wanted = mag(v(wop) - v(won))
let unwanted = mag(v(uop) - v(uon))
let wanted_db = db(wanted)
let rejection_db = db(wanted / unwanted)
print wanted_db rejection_db
.endc
.end
