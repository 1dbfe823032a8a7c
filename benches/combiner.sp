sulharmix combiner sequence response at the IF
.option num_threads=1

* one combiner, driven by the wanted sequence (Q leads I) and then by the image sequence, so both
* responses are taken on the same mismatch sample
vip ip 0 dc 0.6 ac 0.5 0
vqp qp 0 dc 0.6 ac 0.5 90
vin in 0 dc 0.6 ac 0.5 180
vqn qn 0 dc 0.6 ac 0.5 270
xcombiner ip qp in qn op on 0 sulharmix_combiner
rload op on 10k
cload op on 1p

.control
set num_threads=1
ac lin 1 16meg 16meg
let wanted = v(op) - v(on)
alter vqp acphase = 270
alter vqn acphase = 90
ac lin 1 16meg 16meg
let unwanted = v(op) - v(on)
let wanted_db = db(mag(ac1.wanted))
let rejection_db = db(mag(ac1.wanted) / mag(unwanted))
let wanted_re = real(ac1.wanted)
let wanted_im = imag(ac1.wanted)
let unwanted_re = real(unwanted)
let unwanted_im = imag(unwanted)
print wanted_db rejection_db wanted_re wanted_im unwanted_re unwanted_im
.endc
.end
