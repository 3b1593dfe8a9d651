channel insertion loss of the short and long routes with 50 ohm ends
.include $ROOT/channel/short.spice
.include $ROOT/channel/long.spice

* short route
vshortp srcsp 0 dc 0 ac 1
vshortn srcsn 0 dc 0 ac -1
rsourcesp srcsp insp 50
rsourcesn srcsn insn 50
xshort insp insn outsp outsn channel_short
rloadsp outsp 0 50
rloadsn outsn 0 50

* long route
vlongp srclp 0 dc 0 ac 1
vlongn srcln 0 dc 0 ac -1
rsourcelp srclp inlp 50
rsourceln srcln inln 50
xlong inlp inln outlp outln channel_long
rloadlp outlp 0 50
rloadln outln 0 50

* the sources give 2 V of differential emf, so the differential output is sdd21
.control
ac lin 41 0 4g
let short_insertion = v(outsp) - v(outsn)
let long_insertion = v(outlp) - v(outln)
let short_loss = -db(short_insertion)
let long_loss = -db(long_insertion)
meas ac loss_short_db find short_loss at=1e9
meas ac loss_long_db find long_loss at=1e9
.endc
.end
