* a corner header without its supply
.temp 27
.option seed=1
