* sampledmacro net an {title}
{models}
.include {inv_netlist}
.include {nand_netlist}
.include {aoi_netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})

* side inputs of the state
vnand_b nand_b 0 {nand_b}
vaoi_a1 aoi_a1 0 {aoi_a1}
vaoi_a2 aoi_a2 0 {aoi_a2}

{instances}

* net an as the SPEF states it
{route}

* the settled pin capacitance of the fanout of nd and ao in the macro
cnd nd 0 {nd_load}
cao ao 0 {ao_load}

.control
set noaskquit
tran {step} {stop} 0 {step}
{measures}
echo "SM {results}"
.endc
.end
