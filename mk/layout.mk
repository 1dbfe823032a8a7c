MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/sulharmix_core.gds
PYTHON_EXE ?= python3

.PHONY: layout plot

layout: $(LAYOUT_GDS)

# magic exits 0 after a script error, so the GDS is checked
$(LAYOUT_GDS): layout/sulharmix_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sulharmix_core.tcl > build/layout/sulharmix_core.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/sulharmix_core.log; exit 1; }

plot: doc/sulharmix_core.png

doc/sulharmix_core.png: $(LAYOUT_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
