# ----------------------------------------------------------------------------
# datasheet.mk
# Datasheet plots from the run folders
# ----------------------------------------------------------------------------

DATASHEET_OUT ?= doc/images

.PHONY: datasheet

# The plots read the sign-off run and the trim span, so run those first. The
# layout picture is checked but not made here, to avoid a Magic rerun whenever
# the GDS is missing: make picture draws it.
datasheet:
	$(PYTHON) -m tonepass.datasheet --out $(DATASHEET_OUT)
