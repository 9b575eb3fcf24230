# Preamp layout and its picture
PDK_ROOT ?= /opt/pdk
PREAMP_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Magic writes rppd without EXTBlock (111/0), so each rppd cell gets one over its pSD.
define PREAMP_EXTBLOCK
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd, block = layout.layer(14, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(cell.shapes(psd))
layout.write(sys.argv[1])
endef
export PREAMP_EXTBLOCK

build/layout/rv_preamp.gds: layout/rv_preamp.tcl
	@mkdir -p build/layout
	cd build/layout && OUT=rv_preamp.gds magic -dnull -noconsole -rcfile $(PREAMP_MAGICRC) ../../layout/rv_preamp.tcl >rv_preamp.log 2>&1
	@grep -q "^rv_preamp size" build/layout/rv_preamp.log || { tail -20 build/layout/rv_preamp.log; exit 1; }
	$(PYTHON_EXE) -c "$$PREAMP_EXTBLOCK" $@

layout: build/layout/rv_preamp.gds
.PHONY: layout layout-png
