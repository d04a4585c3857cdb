# EQUALISER LAYOUT
LAYOUT_GDS := build/gds/equaliser.gds
LAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

LAYOUT_EXTRACTED := build/extracted/equaliser.spice
LAYOUT_MERGED := build/extracted/equaliser_merged.spice

.PHONY: layout extracted layout-figure

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/equaliser.py
	$(PYTHON_EXE) layout/equaliser.py $@

# The lane simulates Magic's extraction with its parallel fingers merged, which signoff
# matches against the schematic and Magic's own capacitance.
extracted: $(LAYOUT_MERGED)

$(LAYOUT_MERGED): $(LAYOUT_GDS) cells/equaliser.spice layout/merge_parallel.py
	signoff extract signoff/equaliser.toml equaliser
	$(PYTHON) layout/merge_parallel.py $(LAYOUT_EXTRACTED) $@ --schematic cells/equaliser.spice --lump-below 1e-15

# KLayout's own renderer with the kit's layer colours, 800 px wide. Cuts, implants, markers and fill
# blockage are hidden and the metals drawn as outlines to keep the file small.
layout-figure: $(LAYOUT_GDS)
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; \
	view = lay.LayoutView(); view.set_config("background-color", "#ffffff"); view.set_config("grid-visible", "false"); \
	view.load_layout(sys.argv[1], True); view.load_layer_props(sys.argv[2]); view.max_hier(); \
	hidden = [(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (81, 23), (22, 24), (33, 24), (62, 24), (105, 52), (107, 24), (112, 4), (117, 4)]; \
	[setattr(layer, "visible", False) for layer in view.each_layer() \
	  if (layer.source_datatype == 44 and layer.source_layer not in (65, 89)) or (layer.source_layer, layer.source_datatype) in hidden]; \
	[setattr(layer, "dither_pattern", 1) for layer in view.each_layer() if layer.source_layer in (67, 68, 69, 70, 71)]; \
	box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1); \
	view.save_image_with_options(sys.argv[3], 800, round(800 * box.height() / box.width()), 0, 1, 0, box, False)' \
	  $(LAYOUT_GDS) $(LAYOUT_LYP) doc/figures/equaliser_layout.png
