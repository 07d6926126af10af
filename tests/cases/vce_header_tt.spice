* Typical models, a test input of the VCE bench
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
