* CHIP REFERENCE
* The chip's reference stays on through power-down and gives the channel VREF and IBIAS.
* VREF is 0.6 V behind 10 kohm and can step by vref_step at vref_step_time, which moves the
* regulator's set point (no deck does so by default). IBIAS is a 10 uA PMOS-mirror output with
* 1 Mohm of output resistance and its compliance at the reference's own supply, which follows
* SUPPLY without loading it. An opened pin therefore rises to about that supply and no further.
* 0.5 pF stands for the pin's wire from the reference.
.subckt chip_reference SUPPLY VSS VREF IBIAS vref_step=0 vref_step_time=1
VVREF vref_source VSS pwl(0 0.6 {vref_step_time} 0.6 {vref_step_time + 1n} {0.6 + vref_step})
RVREF vref_source VREF 10k
EVSUP reference_supply VSS SUPPLY VSS 1
BIBIAS reference_supply IBIAS I={10u} * tanh(max(v(reference_supply) - v(IBIAS), 0) / 0.1)
RIBIAS IBIAS VSS 1meg
CIBIAS IBIAS VSS 0.5p
.ends chip_reference
