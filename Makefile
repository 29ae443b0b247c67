# pocketldo build: netlists from the leaf schematics, the sequencer library, tests and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/pocketldo.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all netlists logic layout latchup test regulate signoff crossings datasheet clean

all: netlists logic layout

.PHONY: help
help:
	@echo "make help        this list"
	@echo "make all         netlists, the sequencer library and the drawn layouts (the default)"
	@echo "make netlists    SPICE netlists of the leaf schematics in build/netlist"
	@echo "make logic       the sequencer's ngspice library (vlnggen) in build/logic"
	@echo "make layout      GDS of the drawn cells in build/layout"
	@echo "make latchup     LU.b on every part of each drawn cell's N+ diffusion (layout/lu_b.drc)"
	@echo "make test        tests of the project's own scripts (tests/all.tcl)"
	@echo "make regulate    the regulate bench at tt, which prints its figures"
	@echo "make signoff     signoff run $(CONFIG), the whole circuit's sign-off"
	@echo "make crossings   the benches at the four crossings of crossings/crossings.toml, about half an hour"
	@echo "make datasheet   table and curves of doc/ from a run, RUN=$(RUN) RUN_NAME=\"...\""
	@echo "make clean       removes build and spec"

netlists: $(NETLISTS)

# xschem exits 0 even when the kit's symbols are not found, so the text it leaves is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/$(@D) -N $(@F) $<
	@if grep -q 'IS MISSING' $@; then echo "$@: xschem could not find a symbol"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

logic: build/logic/ldo_seq.so

# vlnggen names its library after a source ending in .v (a .sv leaves '.so'), so it reads a link
build/logic/ldo_seq.so: rtl/ldo_seq.sv
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/ldo_seq_obj_dir
	ln -sf $(CURDIR)/rtl/ldo_seq.sv $(@D)/ldo_seq.v
	cd $(@D) && ngspice -b -q vlnggen ldo_seq.v >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen left no $@"; exit 1; }

# drawn core: one Magic script a cell, run in build/layout, writes CELL.gds there.
# Magic writes poly resistors without EXTBlock (111/0), and rhigh without nSD (7/0), so both are
# copied from the resistor's pSD (14/0), as the kit's own cells draw them.
PYTHON_EXE ?= python3
export define RESISTOR_LAYERS
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    for layer in {"rhigh": [(111, 0), (7, 0)], "rppd": [(111, 0)]}.get(kind, []):
        cell.shapes(layout.layer(*layer)).insert(cell.shapes(psd))
layout.write(sys.argv[1])
endef
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	    || { cat $*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "magic left no $@"; exit 1; }
	$(PYTHON_EXE) -c "$$RESISTOR_LAYERS" $@

# The kit's deck flags LU.b only on an N+ shape that no tie comes near, so every part of it is
# checked here too; every cell is run before the target fails.
latchup: layout
	@status=0; for cell in $(LAYOUTS); do \
	    klayout -b -r layout/lu_b.drc -rd input=build/layout/$$cell.gds -rd top=$$cell || status=1; \
	done; exit $$status

test:
	tclsh tests/all.tcl

regulate: all
	signoff sim $(CONFIG) regulate --corner tt

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench and every whole-circuit bench at the crossings of the ranges
# that the sign-off corners leave out; a longer run outside CI, recorded in doc/design_notes.rst
CROSSINGS := ss_cold_high,ff_hot_low,ff_wcs,ss_bcs
CROSSING_BENCHES := divider hold_offset clamp_loop loop bias_start shift_gap ea_offset clamp_engaged psr noise \
    model regulate load_step startup trim

crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(shell nproc) --out build/crossings 2>&1 | tee build/crossings.log

# datasheet: its table and curves from a named signoff run (RUN holds a folder for each
# configuration, as .ci/run leaves them in build/signoff), and the layouts from build/layout
RUN ?= build/signoff
RUN_NAME ?= $(RUN)
export define LAYOUT_IMAGE
import math, os, sys, klayout.db as db, klayout.lay as lay
gds, png, size = sys.argv[1], sys.argv[2], int(sys.argv[3])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox()
# scale bar of 1, 2 or 5 times a power of ten, about a quarter of the cell or less, under its left end
quarter = max(box.width(), box.height()) / 4
bar = 10 ** math.floor(math.log10(quarter))
bar *= 5 if 5 * bar <= quarter else 2 if 2 * bar <= quarter else 1
y = box.bottom - 0.06 * box.height()
ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left, y)
ruler.p2 = db.DPoint(box.left + bar, y)
ruler.fmt = "%g um" % bar
ruler.style = lay.Annotation.StyleRuler
view.insert_annotation(ruler)
frame = db.DBox(box.left - 0.03 * box.width(), y - 0.08 * box.height(),
                box.right + 0.03 * box.width(), box.top + 0.03 * box.height())
# the longer side of the picture is size pixels
scale = size / max(frame.width(), frame.height())
width, height = round(scale * frame.width()), round(scale * frame.height())
view.zoom_box(frame)
view.save_image(png, width, height)
endef
datasheet: layout
	tclsh scripts/datasheet.tcl $(RUN) "$(RUN_NAME)" doc
	for cell in $(LAYOUTS); do \
	    $(PYTHON_EXE) -c "$$LAYOUT_IMAGE" build/layout/$$cell.gds doc/$${cell}_layout.png 640 || exit 1; \
	done

clean:
	rm -rf build spec
