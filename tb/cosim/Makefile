# ---------------------------------------------------------------------------
# Makefile: d_cosim images of the modulator and ratio path
# ---------------------------------------------------------------------------
ROOT    := $(abspath ../..)
OUT     := $(ROOT)/build/cosim
SOURCES := $(ROOT)/rtl/loft_dsm.sv $(ROOT)/rtl/loft_ratio.sv $(CURDIR)/loft_cosim.sv

# judged ratios 19.2, 24.3 (the 3.0 GHz fractional point) and 25.6
IMAGES  ?= 19_209715 24_314573 25_629146

.PHONY: all clean

all: $(foreach image,$(IMAGES),$(OUT)/loft_cosim_$(image).vvp)

$(OUT)/loft_cosim_%.vvp: $(SOURCES) cosim.sh
	bash cosim.sh $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) $@

clean:
	rm -f $(OUT)/loft_cosim_*.vvp
