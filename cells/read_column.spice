.subckt read_column wbl wblb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb hold sn vdd vddp vss

* cells
* Storage nodes are named at this level so that a bench reaches them by one name in the schematic
* and in the extracted column.
xcell0 wbl wblb wwl0 rwl0 rbl xcell0_q xcell0_qb vdd vss bitcell
xcell1 wbl wblb wwl1 rwl1 rbl xcell1_q xcell1_qb vdd vss bitcell
xcell2 wbl wblb wwl2 rwl2 rbl xcell2_q xcell2_qb vdd vss bitcell
xcell3 wbl wblb wwl3 rwl3 rbl xcell3_q xcell3_qb vdd vss bitcell
xcell4 wbl wblb wwl4 rwl4 rbl xcell4_q xcell4_qb vdd vss bitcell
xcell5 wbl wblb wwl5 rwl5 rbl xcell5_q xcell5_qb vdd vss bitcell
xcell6 wbl wblb wwl6 rwl6 rbl xcell6_q xcell6_qb vdd vss bitcell
xcell7 wbl wblb wwl7 rwl7 rbl xcell7_q xcell7_qb vdd vss bitcell
xcell8 wbl wblb wwl8 rwl8 rbl xcell8_q xcell8_qb vdd vss bitcell
xcell9 wbl wblb wwl9 rwl9 rbl xcell9_q xcell9_qb vdd vss bitcell
xcell10 wbl wblb wwl10 rwl10 rbl xcell10_q xcell10_qb vdd vss bitcell
xcell11 wbl wblb wwl11 rwl11 rbl xcell11_q xcell11_qb vdd vss bitcell
xcell12 wbl wblb wwl12 rwl12 rbl xcell12_q xcell12_qb vdd vss bitcell
xcell13 wbl wblb wwl13 rwl13 rbl xcell13_q xcell13_qb vdd vss bitcell
xcell14 wbl wblb wwl14 rwl14 rbl xcell14_q xcell14_qb vdd vss bitcell
xcell15 wbl wblb wwl15 rwl15 rbl xcell15_q xcell15_qb vdd vss bitcell

* rbl periphery
xprecharge pchb hold rbl sn vddp vss precharge
xsense rbl sn vddp vss sense
.ends
