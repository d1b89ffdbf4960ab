// Flip-flop sequences, arcs and timing checks
#pragma once
#include <array>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/bisection.h"
#include "characterise/cell.h"
#include "spice/runner.h"

namespace vorcc::characterise {

struct Arc;
struct Settings;
struct Thresholds;

// Preset steps of every flip-flop deck (s): the clear is released at
// 'release', a clock edge stores a 1 at 'store', and the inputs take their
// levels for the measured phase at 'settle'. Each step is a straight edge of
// 'edge' from rail to rail.
struct PresetTimes {
  double release = 0.05e-9;
  double store = 0.3e-9;
  double settle = 0.6e-9;
  double edge = 20e-12;
};

// One ramp of a pin after the preset: its start (s), the 20% to 80% slew of a
// full swing (s) and the level it heads to (V). A ramp whose level lies short
// of a rail keeps the full swing's slope and ends there early.
struct Ramp {
  double start = 0, slew = 0, to = 0;
};

// A pin's levels at DC and after each preset step, then at most two ramps
struct PinWave {
  std::array<bool, 4> level{};
  std::vector<Ramp> ramps;
};

using Sequence = std::map<std::string, PinWave>;

// The alterparam values of decks/sequence.sp for every input of the cell;
// fails on a pin with more than two ramps or ramps out of order
std::map<std::string, double> sequenceParams(const CellSpec& cell, const Sequence& sequence, double vdd,
                                             const PresetTimes& times = {});

// The roles of a flip-flop's inputs: its clock, its clear and the clear's
// inactive level, its data inputs, and the data levels that store a 1
struct FlopPins {
  std::string clock, clear;
  bool clearInactive = true;
  std::vector<std::string> data;
  std::map<std::string, bool> storeOne;
};
FlopPins flopPins(const CellSpec& cell);

// Preset to state q, ending with every input at its level in 'state' (the
// clear inactive unless the state asserts it, which needs q = 0). A stored 1
// takes a clock edge at 'store', so the clock then stays high or falls at
// 'settle'; a 0 comes from the clear held from DC.
Sequence presetSequence(const CellSpec& cell, bool q, const std::map<std::string, bool>& state);

// When a flip-flop's preset and the output's settling allow the measured
// phase to start (s), for a load on the output (F)
double measuredStart(const CellSpec& cell, double load, const PresetTimes& times = {});

// Clock to output (rising_edge, one case per data state, each giving the
// edge that its next_state makes) and clear to output (clear, one case per
// state of the other inputs, the output falling from 1)
std::vector<Arc> flopArcs(const CellSpec& cell);

// One timing check table of an input: its type, the edge of the constrained
// pin (true: rise_constraint; for min_pulse_width, a high pulse), and the
// side states whose worst value each entry holds
struct ConstraintSpec {
  std::string pin, related, type;
  bool rising = true;
  std::vector<std::map<std::string, bool>> cases;
  std::string when, sdfCond;  // the side state that makes the check matter, where one does
  bool timed = true;          // false: the check passes when the output never moves
};
std::vector<ConstraintSpec> flopConstraints(const CellSpec& cell);
std::string constraintName(const ConstraintSpec& spec);

// The deck parameters of one trial of a check case: the related edge's 50%
// point at 'reference', the constrained edge 'offset' ns before it (setup,
// recovery), after it (hold, removal), or a pulse 'offset' ns wide. Slews in
// ns, load in F.
spice::Point constraintPoint(const CellSpec& cell, const ConstraintSpec& spec, size_t caseIndex, double relatedSlew,
                             double pinSlew, double offset, double load, double vdd);

// Whether the trial stored the right value, and its delay from the related
// edge to the output's last crossing of the delay threshold
Trial constraintTrial(const spice::Point& point, const spice::Waveform& wave, double vdd, const Thresholds& thresholds);

// Search range of a check (ns) for given slews (ns)
std::pair<double, double> constraintRange(const ConstraintSpec& spec, double relatedSlew, double pinSlew);

// Slews of a check table (ns): the related pin's and the constrained pin's,
// or for min_pulse_width the pin's own alone
struct ConstraintGrid {
  std::vector<double> related, pin;
};

// A check table, each entry the largest value of the spec's cases (ns),
// values[related][pin], or values[0][pin] for min_pulse_width
struct ConstraintResult {
  ConstraintSpec spec;
  ConstraintGrid grid;
  std::vector<std::vector<double>> values;
  std::vector<double> addedRelated, addedPin;
  int passes = 0;
  double worstMidpointError = 0;  // share of the half bound at the last pass
  std::string failure;  // a table that fails stays out of the Liberty
};

double constraintLookup(const ConstraintResult& result, double related, double pin);

// Every check table of a flip-flop on its grid, refined at interval
// midpoints like the delay tables. A search that ends without a result fails
// its table; an ngspice failure throws.
std::vector<ConstraintResult> characteriseConstraints(spice::Runner& runner, const CellSpec& cell,
                                                      const std::filesystem::path& netlist, const std::string& circuit,
                                                      const Settings& settings,
                                                      const std::function<ConstraintGrid(const ConstraintSpec&)>& grid);

// Direct search of one check at given slews (ns): the largest value over its
// cases, or a failure message
struct ConstraintPoint {
  double related = 0, pin = 0;
  std::optional<double> value;
  std::string failure;
};
// A search near a guess (a table's own value) brackets the guess by a tenth
// of it or 20 ps, whichever is larger, and takes its settled delay from the
// top of the full range; its ends move out by count like any other
struct ConstraintJob {
  const ConstraintSpec* spec;
  std::vector<std::pair<double, double>> at;  // related and pin slew (ns); min_pulse_width uses the pin's
  std::vector<std::optional<double>> guess;   // empty, or one per point
};
std::vector<std::vector<ConstraintPoint>> searchConstraints(spice::Runner& runner, const CellSpec& cell,
                                                            const std::filesystem::path& netlist,
                                                            const std::string& circuit, const Settings& settings,
                                                            const std::vector<ConstraintJob>& jobs,
                                                            size_t* trials = nullptr);

}
