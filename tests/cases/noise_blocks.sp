Noise split of two resistor blocks, a MOSFET block and the testbench
* Every noise source drives node sum, which VS holds at 0 V, and the output is
* the current of VS, so each resistor adds exactly 4kT/R to its density. The
* MOSFET's share is what the resistors leave.
.include $hierarchy
.model nch nmos level=54 version=4.5 fnoimod=0 kf=0

* blocks
.subckt unit a r=1k
RBODY a 0 {r}
.ends

.subckt cccf0 sum
X0 sum unit r={ra}
X1 sum unit r={ra}
.ends

.subckt vcmgen sum
R1 sum 0 {rb}
.ends

.subckt pdmirror sum neg
M1 sum g neg neg nch w=2u l=1u
VG g neg 0.8
.ends

* testbench, with its own resistors inside and outside the wrapper
.subckt wrapper sum neg
RREF sum 0 10k
XIP sum neg ip
.ends

VNEG neg 0 -1
VS sum 0 0
IIN 0 sum dc 0 ac 1
HOUT out 0 VS 1
RTOP sum 0 20k
XCORE sum neg wrapper

.control
set num_threads=1
option numdgt=9
noise v(out) IIN dec 20 1k 1meg 1
print all > noise_summary.txt
.endc
.end
