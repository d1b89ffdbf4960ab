# vorcc build and characterisation

CORNER        ?= tt
LIBNAME       := vorcc_tt_025C_1v80
KIT_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
JOBS          ?= $(shell nproc)
BUILD         := build
VORCC         := $(BUILD)/cmake/vorcc

# Cells that vorcc characterises so far, those of them whose models pass and
# are written to the library, those left out of it, and the fixed sample that
# CI rebuilds. A cell that is left out stands in signoff/pending with its
# error; its committed file is merged into a library of its own, which its
# own checks read.
CELLS          := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2 \
                  sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfrtp_1
LIBRARY_CELLS  := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2 \
                  sky130_fd_sc_hd__sdfrtp_1
LEFT_OUT_CELLS := sky130_fd_sc_hd__ebufn_4
SAMPLE_CELLS   := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__ebufn_4

# Cells that the specification names for the library
LIB_CELLS     := sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2 \
                 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__clkbuf_8

# Cells that are extracted (inv_1 serves the global calibration only)
EXTRACT_CELLS := sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2 \
                 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__clkbuf_8 \
                 sky130_fd_sc_hd__inv_1

DEBIAN_PACKAGES := cmake g++ make pkg-config libeigen3-dev libboost-dev libboost-program-options-dev \
                   libboost-json-dev libboost-random-dev libgtest-dev libtomlplusplus-dev libssl-dev gnuplot-nox

.PHONY: all deps build extract header characterise lib publish rebuilt test unit signoff clean library-cells
.DELETE_ON_ERROR:

all: lib

include extract/extract.mk

# Install missing Debian packages when run as root
deps:
	@missing=""; for p in $(DEBIAN_PACKAGES); do \
	  dpkg-query -W -f='$${Status}' $$p 2>/dev/null | grep -q "install ok installed" || missing="$$missing $$p"; \
	done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" = 0 ]; then echo "installing:$$missing"; apt-get update -qq && apt-get install -y -qq $$missing; \
	  else echo "missing Debian packages:$$missing (run make deps as root)"; exit 1; fi; \
	fi

build: deps
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Kit header, thresholds and grids
header: $(BUILD)/header/$(CORNER).json
$(BUILD)/header/$(CORNER).json: $(KIT_LIB) | build
	@mkdir -p $(dir $@)
	$(VORCC) header --kit sky130hd --corner $(CORNER) $(addprefix --cell ,$(LIB_CELLS)) --out $@

# Per-cell characterisation
characterise: build extract header
	$(VORCC) characterise --corner $(CORNER) --header $(BUILD)/header/$(CORNER).json \
	  --jobs $(JOBS) --out $(BUILD)/cells/$(CORNER) --results $(BUILD)/results/$(CORNER) $(CELLS)

# Merge the cell groups of cell files, each a library of one cell, behind a
# header written by vorcc into the library $(3)/$(2).lib
define merge_library
	@mkdir -p $(3)
	$(VORCC) merge --header $(BUILD)/header/$(CORNER).json --name $(2) --out $(3)/$(2).lib $(1)
endef

# Merged library from the cells just characterised
lib: characterise
	$(call merge_library,$(addprefix $(BUILD)/cells/$(CORNER)/,$(addsuffix .lib,$(LIBRARY_CELLS))),$(LIBNAME),$(BUILD)/lib/$(CORNER))

# Copy the cell files of a whole run into the repository
publish:
	@test -f $(BUILD)/results/$(CORNER)/run.json || { echo "no whole run in $(BUILD)/results/$(CORNER)"; exit 1; }
	$(VORCC) publish --run $(BUILD)/results/$(CORNER)/run.json --from $(BUILD)/cells/$(CORNER) --to lib/cells/$(CORNER) $(CELLS)

# Fixed sample rebuilt in CI
rebuilt: build extract header
	$(VORCC) characterise --corner $(CORNER) --header $(BUILD)/header/$(CORNER).json \
	  --jobs $(JOBS) --out $(BUILD)/rebuilt/$(CORNER) --results $(BUILD)/rebuilt/results/$(CORNER) $(SAMPLE_CELLS)

# Merged library from the committed cell files, and that of the cells left
# out, which stays out of build/lib/ because signoff reads every library there
committed-lib: build header
	$(call merge_library,$(addprefix lib/cells/$(CORNER)/,$(addsuffix .lib,$(LIBRARY_CELLS))),$(LIBNAME),$(BUILD)/lib/$(CORNER))
	$(call merge_library,$(addprefix lib/cells/$(CORNER)/,$(addsuffix .lib,$(LEFT_OUT_CELLS))),$(LIBNAME)_left_out,$(BUILD)/left_out/$(CORNER))

# Print the cells of the written library, for the tests that merge it themselves
library-cells:
	@echo $(LIBRARY_CELLS)

unit: build header
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/vorcc.toml

# Run one step of the test and print its wall time
define timed
	@start=$$(date +%s.%N); echo "=== $(1)"; \
	if $(2); then status=passed; else status=FAILED; fi; \
	seconds=$$(awk -v a=$$start -v b=$$(date +%s.%N) 'BEGIN { printf "%.1f", b - a }'); \
	echo "=== $(1): $$status in $$seconds s"; [ $$status = passed ]
endef

test:
	$(call timed,build,$(MAKE) --no-print-directory build)
	$(call timed,extraction,$(MAKE) --no-print-directory -j $(JOBS) extract)
	$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	$(call timed,CI sample rebuilt,$(MAKE) --no-print-directory rebuilt)
	$(call timed,library from committed cells,$(MAKE) --no-print-directory committed-lib)
	$(call timed,signoff run,$(MAKE) --no-print-directory signoff)
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf $(BUILD)
