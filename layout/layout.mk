.PHONY: layout rulecheck

layout: build/gds/gc_column.gds

build/gds/gc_cell.gds build/gds/gc_column_pair.gds: build/gds/gc_column.gds

build/gds/gc_column.gds: layout/column.py layout/rules.json spice/gc_column.spice spice/gc_cell.spice spice/sense_amp.spice spice/write_driver.spice
	python3 layout/column.py $@

# latch-up tie reach and wide-line spacing, on every unit run
rulecheck: build/gds/gc_column.gds
	python3 scripts/rulecheck.py build/gds/gc_column.gds
	python3 scripts/rulecheck.py build/gds/gc_cell.gds
	python3 scripts/rulecheck.py build/gds/gc_column_pair.gds

unit: rulecheck
