a deck that runs and writes no raw file

Vin in 0 1
Rload in 0 1k

.control
set num_threads=1
op
.endc

.end
