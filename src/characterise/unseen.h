// Model check at points no fit saw
#pragma once
#include <boost/json.hpp>

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/reader.h"

namespace vorcc::characterise {

struct UnseenPoint {
  std::string pin, output;
  double slew = 0, load = 0;  // ns, pF
};

// A flip-flop's timing check table at a pair of slews (ns) that no search of
// the characterisation ran
struct UnseenCheck {
  std::string pin, related, type;
  bool rising = true;  // rise_constraint, or a high pulse
  double relatedSlew = 0, pinSlew = 0;
};

// Reads tests/cases/unseen/CELL.toml: its [[point]] delay points, and its
// [[check]] timing check points, which a combinational cell's file lacks
std::vector<UnseenPoint> readUnseenPoints(const std::filesystem::path& file, const std::string& cell);
std::vector<UnseenCheck> readUnseenChecks(const std::filesystem::path& file, const std::string& cell);

// One point of each timing check table of a whole run's result file, at 30%
// or 70% of the logarithmic span of its first or last intervals, the
// interval and share taking turns from table to table so that the points
// spread over the grid
std::vector<UnseenCheck> chooseUnseenChecks(const boost::json::object& cellResult);

// The table's value of a check at its point; a table the library lacks fails
double checkTableValue(const liberty::CellModel& cell, const UnseenCheck& check);

// Off-grid points of every arc of a whole run's result file: 30% and 70% of
// the logarithmic span of the first, middle and last intervals of each axis,
// which neither a grid point nor a refinement midpoint ever is
std::vector<UnseenPoint> chooseUnseenPoints(const boost::json::object& cellResult);
std::string unseenPointsToml(const std::string& cell, const std::vector<UnseenPoint>& points,
                             const std::string& generatedBy, const std::vector<UnseenCheck>& checks = {});

struct UnseenError {
  UnseenPoint point;
  std::string arcClass;  // the arc's timing_type
  std::string group;     // timing_sense, and the when of a conditional group
  std::string model;   // nldm or ccs
  std::string figure;  // delay or slew, rise or fall
  double modelNs = 0, directNs = 0;
  double ofBound = 0;  // |model - direct| / max(5% of direct, 2 ps)
  double slowestOfBound = 0;  // the same against the slowest state alone, which differs for a slew at a tie
};

// A timing check's table value against its direct search, as a share of 5%
// or 2 ps. The error's slew holds the related pin's slew and its load the
// constrained pin's slew (both ns), with the model "check".
UnseenError compareUnseenCheck(const UnseenCheck& check, double table, double direct, double share = 0.05,
                               double floorNs = 0.002);

// Slews that pass only because several states' delays tie: within the bound
// of the tied states' range, but not of the slowest state's own slew
size_t slewsDecidedByTie(const std::vector<UnseenError>& errors);

// Compares one timing group's NLDM lookups and CCS delay and slew, as OpenSTA
// integrates the vectors, with direct runs of the states its when allows. A
// delay is judged against the slowest state and a slew against the range of
// the tied states' slews that the direct point carries.
std::vector<UnseenError> compareUnseenGroup(const liberty::TimingArc& arc, const std::vector<UnseenPoint>& points,
                                            const std::vector<DirectPoint>& direct, double vdd,
                                            const Thresholds& thresholds, double share = 0.05, double floorNs = 0.002);

// The same for a cell with one timing group per pin pair
std::vector<UnseenError> compareUnseen(const liberty::CellModel& cell, const std::vector<UnseenPoint>& points,
                                       const std::vector<DirectPoint>& direct, double vdd,
                                       const Thresholds& thresholds, double share = 0.05, double floorNs = 0.002);

// Every output_current vector of the cell, integrated into its own load as
// OpenSTA does, against the NLDM entry of the same grid point, with the bound
// of the vector shape rule (1% or 0.5 ps). The errors carry the model "ccs grid".
std::vector<UnseenError> compareGridVectors(const liberty::CellModel& cell, double vdd, const Thresholds& thresholds,
                                            double share = 0.01, double floorNs = 0.0005);

// Largest share of the bound, over every figure or one model's; ties keep the first
const UnseenError& worstError(const std::vector<UnseenError>& errors);
double worstOf(const std::vector<UnseenError>& errors, const std::string& model);

// One line per figure: cell, pin, output, arc_class, group, model, figure,
// slew_ns, load_pf, model_ns, direct_ns and of_bound. A when group's label
// holds no comma, because when and sdf_cond use & and |.
std::string unseenErrorsCsv(const std::string& cell, const std::vector<UnseenError>& errors);

// Markdown: the worst error of each model and figure, then every point
std::string unseenReport(const std::string& cell, const std::vector<UnseenError>& errors, const std::string& run);

}
