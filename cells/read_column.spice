.subckt read_column wbl wblb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb sn vdd vddp vss

* cells
xcell0 wbl wblb wwl0 rwl0 rbl vdd vss bitcell
xcell1 wbl wblb wwl1 rwl1 rbl vdd vss bitcell
xcell2 wbl wblb wwl2 rwl2 rbl vdd vss bitcell
xcell3 wbl wblb wwl3 rwl3 rbl vdd vss bitcell
xcell4 wbl wblb wwl4 rwl4 rbl vdd vss bitcell
xcell5 wbl wblb wwl5 rwl5 rbl vdd vss bitcell
xcell6 wbl wblb wwl6 rwl6 rbl vdd vss bitcell
xcell7 wbl wblb wwl7 rwl7 rbl vdd vss bitcell
xcell8 wbl wblb wwl8 rwl8 rbl vdd vss bitcell
xcell9 wbl wblb wwl9 rwl9 rbl vdd vss bitcell
xcell10 wbl wblb wwl10 rwl10 rbl vdd vss bitcell
xcell11 wbl wblb wwl11 rwl11 rbl vdd vss bitcell
xcell12 wbl wblb wwl12 rwl12 rbl vdd vss bitcell
xcell13 wbl wblb wwl13 rwl13 rbl vdd vss bitcell
xcell14 wbl wblb wwl14 rwl14 rbl vdd vss bitcell
xcell15 wbl wblb wwl15 rwl15 rbl vdd vss bitcell

* rbl periphery
xprecharge pchb rbl sn vddp precharge
xsense rbl sn vddp vss sense

* wire estimates
Cwire_rbl rbl vss 8f $ 16 cells at a 4 um pitch plus the periphery, 70 um of met1 at about 0.11 fF/um
Cwire_wbl wbl vss 8f $ same run as rbl
Cwire_wblb wblb vss 8f $ same run as rbl
.ends
