* txdriver behavioural model: models/txdriver.va compiled by make model into
* build/models/txdriver.osdi, which the .spiceinit must load with an osdi line

.subckt txdriver in out en vdd vss
Nmodel in out en vdd vss txdriver_va
.model txdriver_va txdriver_va
.ends txdriver
