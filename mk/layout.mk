# ----------------------------------------------------------------------------
# layout.mk
# Drawn floating inductor and its picture
# ----------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= $(PYTHON)
LAYOUT_GDS  := build/gds/ind_float.gds
LAYOUT_PNG  := doc/images/ind_float_layout.png

.PHONY: layout picture

layout: $(LAYOUT_GDS)

picture: $(LAYOUT_PNG)

# The device tables are copied from the OTA schematics, so the GDS does not
# depend on the netlists.
$(LAYOUT_GDS): layout/ind_float.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ind_float.tcl \
	    < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# sign-off reads the GDS
signoff: $(LAYOUT_GDS)
