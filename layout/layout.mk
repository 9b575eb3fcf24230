# Comparator and down level shifter layouts, and the pictures of every drawn cell
PDK_ROOT ?= /opt/pdk
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout: build/layout/rv_comparator.gds build/layout/rv_lvldown.gds
layout-png: doc/rv_comparator_layout.png doc/rv_lvldown_layout.png doc/rv_preamp_layout.png

build/layout/rv_comparator.gds build/layout/rv_lvldown.gds: build/layout/%.gds: layout/%.tcl layout/common_rows.tcl
	@mkdir -p build/layout
	cd build/layout && OUT=$*.gds magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) ../../layout/$*.tcl >$*.log 2>&1
	@grep -q "^$* size" build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }

# every layer of the kit's own colour table, 800 pixels wide
define LAYOUT_PNG
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.set_config("background-color", "#ffffff")
view.save_image(png, 800, int(800 * box.height() / box.width()))
endef
export LAYOUT_PNG

doc/rv_comparator_layout.png doc/rv_lvldown_layout.png doc/rv_preamp_layout.png: doc/%_layout.png: build/layout/%.gds
	printf "%s\n" "$$LAYOUT_PNG" >build/layout/$*_png.py
	klayout -zz -rd gds=$< -rd lyp=$(LAYOUT_LYP) -rd png=$@ -r build/layout/$*_png.py

.PHONY: layout layout-png
