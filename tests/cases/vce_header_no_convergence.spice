* Typical models with the operating point starved of iterations, a test input of the VCE bench
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.options itl1=2 gminsteps=0 srcsteps=0 noopiter
