* Typical models, a test input of the VCE bench
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
* The filter and decoupling capacitors are LV nmos devices
.lib cornerMOSlv.lib mos_tt
* The sign-off configuration's solver options, which the selector at 125 C needs
.option noopiter rshunt=1e12
