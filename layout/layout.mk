.PHONY: layout rulecheck

layout: build/gds/gc_column.gds

build/gds/gc_column.gds: layout/column.py layout/rules.json spice/gc_column.spice spice/gc_cell.spice spice/sense_amp.spice spice/write_driver.spice
	python3 layout/column.py $@
