# vorcc build and characterisation

CORNER        ?= tt
LIBNAME       := vorcc_tt_025C_1v80
KIT_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
JOBS          ?= $(shell nproc)
BUILD         := build
VORCC         := $(BUILD)/cmake/vorcc

# Cells that vorcc characterises so far, and the fixed sample that CI rebuilds
CELLS         := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1
SAMPLE_CELLS  := sky130_fd_sc_hd__clkbuf_8

# Cells that the specification names for the library
LIB_CELLS     := sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2 \
                 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__clkbuf_8

# Cells that are extracted (inv_1 serves the global calibration only)
EXTRACT_CELLS := sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2 \
                 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__clkbuf_8 \
                 sky130_fd_sc_hd__inv_1

DEBIAN_PACKAGES := cmake g++ make pkg-config libeigen3-dev libboost-dev libboost-program-options-dev \
                   libboost-json-dev libboost-random-dev libgtest-dev libtomlplusplus-dev libssl-dev

.PHONY: all deps build extract header characterise lib publish rebuilt test unit signoff clean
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

# Merged library from the cells just characterised
lib: characterise
	@mkdir -p $(BUILD)/lib/$(CORNER)
	$(VORCC) libheader --header $(BUILD)/header/$(CORNER).json --name $(LIBNAME) > $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp
	cat $(addprefix $(BUILD)/cells/$(CORNER)/,$(addsuffix .lib,$(CELLS))) >> $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp
	echo "}" >> $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp
	mv $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib
	@echo "wrote $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib"

# Copy the cell files of a whole run into the repository
publish:
	@test -f $(BUILD)/results/$(CORNER)/run.json || { echo "no whole run in $(BUILD)/results/$(CORNER)"; exit 1; }
	$(VORCC) publish --run $(BUILD)/results/$(CORNER)/run.json --from $(BUILD)/cells/$(CORNER) --to lib/cells/$(CORNER) $(CELLS)

# Fixed sample rebuilt in CI
rebuilt: build extract header
	$(VORCC) characterise --corner $(CORNER) --header $(BUILD)/header/$(CORNER).json \
	  --jobs $(JOBS) --out $(BUILD)/rebuilt/$(CORNER) --results $(BUILD)/rebuilt/results/$(CORNER) $(SAMPLE_CELLS)

# Merged library from the committed cell files
committed-lib: build header
	@mkdir -p $(BUILD)/lib/$(CORNER)
	$(VORCC) libheader --header $(BUILD)/header/$(CORNER).json --name $(LIBNAME) > $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp
	for c in $(CELLS); do grep -v '^/\* generated' lib/cells/$(CORNER)/$$c.lib >> $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp; done
	echo "}" >> $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp
	mv $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib.tmp $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib

unit: build
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/vorcc.toml

test: unit extract rebuilt committed-lib
	signoff run signoff/vorcc.toml
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf $(BUILD)
