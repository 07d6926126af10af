# LEF reads of the route script before the one-way flow
read_lef $platform/lef/sg13g2_tech.lef
read_lef lef/cml_site.lef
foreach lef [lsort [glob lef/cml_*.lef]] {
  read_lef $lef
}
