// Model check at points no fit saw
#include "characterise/unseen.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <tuple>
#include <sstream>

#include "common/error.h"
#include "liberty/output_waveform.h"

namespace vorcc::characterise {

// The points file of a cell, whose cell line must name it
static toml::table pointsFile(const std::filesystem::path& file, const std::string& cell) {
  toml::table table;
  try {
    table = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw Error(file.string() + ": " + std::string(error.description()));
  }
  auto name = table["cell"].value<std::string>();
  if (!name || *name != cell) throw Error(file.string() + ": not the points of " + cell);
  return table;
}

std::vector<UnseenPoint> readUnseenPoints(const std::filesystem::path& file, const std::string& cell) {
  toml::table table = pointsFile(file, cell);
  auto list = table["point"].as_array();
  if (!list || list->empty()) throw Error(file.string() + ": no points");
  std::vector<UnseenPoint> points;
  for (const auto& item : *list) {
    auto group = item.as_table();
    if (!group) throw Error(file.string() + ": a point is not a table");
    auto pin = (*group)["pin"].value<std::string>();
    auto output = (*group)["output"].value<std::string>();
    auto slew = (*group)["slew"].value<double>();
    auto load = (*group)["load"].value<double>();
    if (!pin || !output || !slew || !load || *slew <= 0 || *load <= 0)
      throw Error(file.string() + ": a point lacks pin, output, or a positive slew and load");
    points.push_back({*pin, *output, *slew, *load});
  }
  return points;
}

std::vector<UnseenCheck> readUnseenChecks(const std::filesystem::path& file, const std::string& cell) {
  toml::table table = pointsFile(file, cell);
  std::vector<UnseenCheck> checks;
  auto list = table["check"].as_array();
  if (!list) return checks;
  for (const auto& item : *list) {
    auto group = item.as_table();
    if (!group) throw Error(file.string() + ": a check is not a table");
    auto pin = (*group)["pin"].value<std::string>();
    auto related = (*group)["related_pin"].value<std::string>();
    auto type = (*group)["timing_type"].value<std::string>();
    auto edge = (*group)["table"].value<std::string>();
    auto relatedSlew = (*group)["related_slew"].value<double>();
    auto own = (*group)["pin_slew"].value<double>();
    if (!pin || !related || !type || !edge || (*edge != "rise_constraint" && *edge != "fall_constraint") || !own ||
        *own <= 0 || (*type != "min_pulse_width" && (!relatedSlew || *relatedSlew <= 0)))
      throw Error(file.string() + ": a check lacks pin, related_pin, timing_type, table, or positive slews");
    checks.push_back({*pin, *related, *type, *edge == "rise_constraint", relatedSlew ? *relatedSlew : 0.0, *own});
  }
  return checks;
}

static std::vector<double> axis(const boost::json::value& value) {
  std::vector<double> out;
  for (const auto& item : value.as_array()) out.push_back(item.to_number<double>());
  if (out.size() < 2) throw Error("unseen: an axis has fewer than two points");
  return out;
}

std::vector<UnseenPoint> chooseUnseenPoints(const boost::json::object& cellResult) {
  std::vector<UnseenPoint> points;
  for (const auto& item : cellResult.at("arcs").as_array()) {
    const auto& arc = item.as_object();
    auto slews = axis(arc.at("index_1")), loads = axis(arc.at("index_2"));
    // An arc of many cases takes the first and last intervals only, which
    // keeps sdfrtp_1's clear arc (16 cases a point) within the bench's time
    const auto* cases = arc.if_contains("cases");
    bool many = cases && cases->to_number<double>() > 8;
    auto intervals = [many](size_t size) {
      std::vector<size_t> out = many ? std::vector<size_t>{0, size - 2} : std::vector<size_t>{0, (size - 1) / 2, size - 2};
      out.erase(std::unique(out.begin(), out.end()), out.end());
      return out;
    };
    auto at = [](const std::vector<double>& values, size_t i, double share) {
      return values[i] * std::pow(values[i + 1] / values[i], share);
    };
    for (size_t i : intervals(slews.size()))
      for (size_t j : intervals(loads.size()))
        for (double share : {0.3, 0.7})
          points.push_back({std::string(arc.at("pin").as_string()), std::string(arc.at("output").as_string()),
                            at(slews, i, share), at(loads, j, 1 - share)});
  }

  // Two senses of one pin pair may share their grid
  std::vector<UnseenPoint> unique;
  for (const auto& point : points) {
    bool seen = false;
    for (const auto& kept : unique)
      seen = seen || (kept.pin == point.pin && kept.output == point.output && kept.slew == point.slew &&
                      kept.load == point.load);
    if (!seen) unique.push_back(point);
  }
  return unique;
}

std::vector<UnseenCheck> chooseUnseenChecks(const boost::json::object& cellResult) {
  std::vector<UnseenCheck> checks;
  const auto* list = cellResult.if_contains("timing_checks");
  if (!list) return checks;
  auto at = [](const std::vector<double>& values, bool last, double share) {
    size_t i = last ? values.size() - 2 : 0;
    return values[i] * std::pow(values[i + 1] / values[i], share);
  };
  size_t turn = 0;
  for (const auto& item : list->as_array()) {
    const auto& check = item.as_object();
    if (check.at("status").as_string() != "pass") continue;
    bool pulse = check.at("timing_type").as_string() == "min_pulse_width";
    auto pins = axis(check.at("index_pin"));
    bool lastRelated = turn % 2, lastPin = (turn / 2) % 2;
    double share = (turn / 4) % 2 ? 0.7 : 0.3;
    UnseenCheck point{std::string(check.at("pin").as_string()), std::string(check.at("related_pin").as_string()),
                      std::string(check.at("timing_type").as_string()),
                      check.at("table").as_string() == "rise_constraint", 0.0, at(pins, lastPin, 1 - share)};
    if (!pulse) point.relatedSlew = at(axis(check.at("index_related")), lastRelated, share);
    checks.push_back(point);
    ++turn;
  }
  return checks;
}

double checkTableValue(const liberty::CellModel& cell, const UnseenCheck& check) {
  const liberty::TimingArc& arc = cell.arc(check.pin, check.related, check.type);
  if (check.type == "min_pulse_width") {
    const auto& table = check.rising ? arc.risePulse : arc.fallPulse;
    if (!table) throw Error("unseen: " + check.pin + " " + check.type + " has no such pulse table");
    return table->lookup(check.pinSlew);
  }
  const auto& table = check.rising ? arc.riseConstraint : arc.fallConstraint;
  if (!table) throw Error("unseen: " + check.pin + " " + check.type + " has no such constraint table");
  return table->lookup(check.relatedSlew, check.pinSlew);
}

UnseenError compareUnseenCheck(const UnseenCheck& check, double table, double direct, double share, double floorNs) {
  if (!std::isfinite(table) || !std::isfinite(direct)) throw Error("unseen: non-finite check figure");
  double ofBound = outsideOfBound(table, direct, direct, share, floorNs);
  UnseenPoint point{check.related, check.pin, check.relatedSlew, check.pinSlew};
  return {point, check.type, "", "check", check.rising ? "rise_constraint" : "fall_constraint", table, direct, ofBound,
          ofBound};
}

std::string unseenPointsToml(const std::string& cell, const std::vector<UnseenPoint>& points,
                             const std::string& generatedBy, const std::vector<UnseenCheck>& checks) {
  std::ostringstream out;
  out << "# Generated by " << generatedBy << "\n";
  out << "# Points at 30% and 70% of the logarithmic span of the first, middle and last\n";
  out << "# intervals of each axis (first and last only for an arc of more than 8 cases),\n";
  out << "# which no grid point or refinement midpoint ever is\n";
  if (!checks.empty())
    out << "# Checks: one pair of slews of each timing check table, at 30% or 70% of the\n"
           "# logarithmic span of its first or last intervals, taking turns\n";
  out << "cell = \"" << cell << "\"\n";
  char buffer[200];
  for (const auto& point : points) {
    std::snprintf(buffer, sizeof buffer, "\n[[point]]\npin = \"%s\"\noutput = \"%s\"\nslew = %.6g\nload = %.6g\n",
                  point.pin.c_str(), point.output.c_str(), point.slew, point.load);
    out << buffer;
  }
  for (const auto& check : checks) {
    std::snprintf(buffer, sizeof buffer,
                  "\n[[check]]\npin = \"%s\"\nrelated_pin = \"%s\"\ntiming_type = \"%s\"\ntable = \"%s\"\n"
                  "related_slew = %.6g\npin_slew = %.6g\n",
                  check.pin.c_str(), check.related.c_str(), check.type.c_str(), check.rising ? "rise_constraint" : "fall_constraint",
                  check.relatedSlew, check.pinSlew);
    out << buffer;
  }
  return out.str();
}

size_t slewsDecidedByTie(const std::vector<UnseenError>& errors) {
  size_t count = 0;
  for (const auto& error : errors)
    if (error.ofBound <= 1 && error.slowestOfBound > 1) ++count;
  return count;
}

const UnseenError& worstError(const std::vector<UnseenError>& errors) {
  if (errors.empty()) throw Error("unseen: no figures");
  const UnseenError* worst = &errors.front();
  for (const auto& error : errors)
    if (error.ofBound > worst->ofBound) worst = &error;
  return *worst;
}

double worstOf(const std::vector<UnseenError>& errors, const std::string& model) {
  double worst = -1;
  for (const auto& error : errors)
    if (error.model == model) worst = std::max(worst, error.ofBound);
  if (worst < 0) throw Error("unseen: no " + model + " figures");
  return worst;
}

std::string unseenReport(const std::string& cell, const std::vector<UnseenError>& errors, const std::string& run) {
  if (errors.empty()) throw Error("unseen: nothing to report");
  std::ostringstream out;
  char buffer[300];
  out << "# Unseen points of " << cell << "\n\n";
  out << "This page is written by " << run << ". Each point lies between grid points that the characterisation "
         "simulated, at a slew and load that no fit or refinement ever ran. Every timing group is judged, the default "
         "group of each sense and each `when` group. ngspice simulates every side state that the group allows, and "
         "the slowest is the reference for a delay, as for a table entry. A slew is judged against the slews of the "
         "states whose delays lie within 2.5% or 1 ps of the slowest one, and a slew between them has no error. NLDM values are bilinear lookups. The CCS figures "
         "come from the output_current vectors of the four neighbouring grid points, integrated as OpenSTA 3.1.0 "
         "does (trapezoids of current from zero, the last sample set to the rail, times linear in voltage between "
         "samples), with the times at each output level weighted bilinearly in slew and load. The bound is 5% or 2 ps, "
         "whichever is larger, and every figure is given as a share of it.\n\n";
  out << "## Worst error per arc class\n\n| arc class | model | figure | worst of bound | at |\n|---|---|---|---|---|\n";
  std::map<std::tuple<std::string, std::string, std::string>, const UnseenError*> worst;
  for (const auto& error : errors) {
    auto& slot = worst[{error.arcClass, error.model, error.figure}];
    if (!slot || error.ofBound > slot->ofBound) slot = &error;
  }
  for (const auto& [key, error] : worst) {
    std::snprintf(buffer, sizeof buffer, "| %s | %s | %s | %.3f | %s to %s, %s, %.4g ns, %.4g pF |\n",
                  std::get<0>(key).c_str(), std::get<1>(key).c_str(), std::get<2>(key).c_str(), error->ofBound,
                  error->point.pin.c_str(), error->point.output.c_str(), error->group.c_str(), error->point.slew,
                  error->point.load);
    out << buffer;
  }
  out << "\n## Every point\n\n| arc | group | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |\n"
         "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& error : errors) {
    std::snprintf(buffer, sizeof buffer, "| %s to %s | %s | %.4g | %.4g | %s | %s | %.5f | %.5f | %.3f |\n",
                  error.point.pin.c_str(), error.point.output.c_str(), error.group.c_str(), error.point.slew,
                  error.point.load,
                  error.model.c_str(), error.figure.c_str(), error.modelNs, error.directNs, error.ofBound);
    out << buffer;
  }
  return out.str();
}

std::string unseenErrorsCsv(const std::string& cell, const std::vector<UnseenError>& errors) {
  if (errors.empty()) throw Error("unseen: no errors to write");
  std::ostringstream out;
  out << "cell,pin,output,arc_class,group,model,figure,slew_ns,load_pf,model_ns,direct_ns,of_bound\n";
  char buffer[160];
  for (const auto& error : errors) {
    std::snprintf(buffer, sizeof buffer, "%.8g,%.8g,%.8g,%.8g,%.6g", error.point.slew, error.point.load,
                  error.modelNs, error.directNs, error.ofBound);
    out << cell << "," << error.point.pin << "," << error.point.output << "," << error.arcClass << "," << error.group
        << "," << error.model << "," << error.figure << "," << buffer << "\n";
  }
  return out.str();
}

static std::string groupLabel(const liberty::TimingArc& arc) {
  std::string label = arc.timingSense.empty() ? "no sense" : arc.timingSense;
  return arc.when.empty() ? label : label + " when " + arc.when;
}

std::vector<UnseenError> compareUnseenGroup(const liberty::TimingArc& arc, const std::vector<UnseenPoint>& points,
                                            const std::vector<DirectPoint>& direct, double vdd,
                                            const Thresholds& thresholds, double share, double floorNs) {
  if (points.size() != direct.size()) throw Error("unseen: points and direct runs differ in number");
  std::vector<UnseenError> out;
  std::string arcClass = arc.timingType.empty() ? "combinational" : arc.timingType;
  std::string group = groupLabel(arc);
  const liberty::EdgeLevels riseLevels = edgeLevels(true, thresholds), fallLevels = edgeLevels(false, thresholds);
  auto add = [&](const UnseenPoint& point, const char* model, const char* figure, double value, double reference) {
    if (!std::isfinite(value) || !std::isfinite(reference)) throw Error("unseen: non-finite figure");
    double ofBound = outsideOfBound(value, reference, reference, share, floorNs);
    out.push_back({point, arcClass, group, model, figure, value, reference, ofBound, ofBound});
  };

  // Judge a slew against the tied states' slews, reporting the nearer end
  auto addSlew = [&](const UnseenPoint& point, const char* model, const char* figure, double value, double low,
                     double high, double slowest) {
    if (!std::isfinite(value) || !std::isfinite(low) || !std::isfinite(high) || !std::isfinite(slowest) || low > high)
      throw Error("unseen: non-finite figure or empty slew range");
    double nearer = value < low ? low : value > high ? high : value;
    out.push_back({point, arcClass, group, model, figure, value, nearer,
                   outsideOfBound(value, low, high, share, floorNs),
                   outsideOfBound(value, slowest, slowest, share, floorNs)});
  };
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& point = points[k];
    const auto& run = direct[k];
    if (std::fabs(run.slew - point.slew) > 1e-12 || std::fabs(run.load - point.load) > 1e-15)
      throw Error("unseen: direct run " + std::to_string(k) + " is of another point");
    if (point.pin != arc.relatedPin || point.output != arc.pin)
      throw Error("unseen: a point of " + point.pin + " to " + point.output + " given to the arc " + arc.relatedPin +
                  " to " + arc.pin);
    // A clear group times the one edge it makes; every other group both
    bool rises = arc.cellRise.has_value(), falls = arc.cellFall.has_value();
    if ((!rises && !falls) || (arcClass != "clear" && !(rises && falls)))
      throw Error("unseen: arc " + point.pin + " to " + point.output + " lacks a delay table");
    if (rises) add(point, "nldm", "delay rise", arc.cellRise->lookup(point.slew, point.load), run.riseDelay);
    if (falls) add(point, "nldm", "delay fall", arc.cellFall->lookup(point.slew, point.load), run.fallDelay);

    // A released output has delays only, since it floats
    if (arcClass == "three_state_disable") continue;
    for (bool rising : {true, false}) {
      if (!(rising ? rises : falls)) continue;
      const auto& transition = rising ? arc.riseTransition : arc.fallTransition;
      const auto& vectors = rising ? arc.currentRise : arc.currentFall;
      if (!transition) throw Error("unseen: arc " + point.pin + " to " + point.output + " lacks a transition table");
      if (!vectors) throw Error("unseen: arc " + point.pin + " to " + point.output + " lacks output_current vectors");
      double low = rising ? run.riseTransitionLow : run.fallTransitionLow;
      double high = rising ? run.riseTransitionHigh : run.fallTransitionHigh;
      double slowest = rising ? run.riseTransition : run.fallTransition;
      double delay = rising ? run.riseDelay : run.fallDelay;
      addSlew(point, "nldm", rising ? "slew rise" : "slew fall", transition->lookup(point.slew, point.load), low, high,
              slowest);
      auto edge = liberty::ccsEdge(*vectors, point.slew, point.load, vdd, rising, rising ? riseLevels : fallLevels,
                                   thresholds.slewDerate);
      add(point, "ccs", rising ? "delay rise" : "delay fall", edge.delay, delay);
      addSlew(point, "ccs", rising ? "slew rise" : "slew fall", edge.slew, low, high, slowest);
    }
  }
  return out;
}

std::vector<UnseenError> compareUnseen(const liberty::CellModel& cell, const std::vector<UnseenPoint>& points,
                                       const std::vector<DirectPoint>& direct, double vdd,
                                       const Thresholds& thresholds, double share, double floorNs) {
  if (points.size() != direct.size()) throw Error("unseen: points and direct runs differ in number");
  std::vector<UnseenError> out;
  for (size_t k = 0; k < points.size(); ++k) {
    auto errors = compareUnseenGroup(cell.arc(points[k].output, points[k].pin), {points[k]}, {direct[k]}, vdd,
                                     thresholds, share, floorNs);
    out.insert(out.end(), errors.begin(), errors.end());
  }
  return out;
}

std::vector<UnseenError> compareGridVectors(const liberty::CellModel& cell, double vdd, const Thresholds& thresholds,
                                            double share, double floorNs) {
  std::vector<UnseenError> out;
  for (const auto& arc : cell.arcs) {
    if (!arc.currentRise && !arc.currentFall) continue;
    std::string arcClass = arc.timingType.empty() ? "combinational" : arc.timingType;
    for (bool rising : {true, false}) {
      const auto& vectors = rising ? arc.currentRise : arc.currentFall;
      const auto& delay = rising ? arc.cellRise : arc.cellFall;
      const auto& transition = rising ? arc.riseTransition : arc.fallTransition;
      if (!vectors) continue;
      if (!delay || !transition)
        throw Error("grid vectors: " + arc.relatedPin + " to " + arc.pin + " has vectors but no NLDM table");
      const liberty::EdgeLevels levels = edgeLevels(rising, thresholds);
      const char* edge = rising ? "rise" : "fall";

      // Compare each vector with the table entry of its own point
      for (const auto& vector : vectors->vectors) {
        auto timing = liberty::vectorEdge(vector, vdd, rising, levels, thresholds.slewDerate);
        UnseenPoint point{arc.relatedPin, arc.pin, vector.slew, vector.load};
        for (const auto& [figure, value, reference] :
             {std::tuple{std::string("delay ") + edge, timing.delay, delay->lookup(vector.slew, vector.load)},
              std::tuple{std::string("slew ") + edge, timing.slew, transition->lookup(vector.slew, vector.load)}}) {
          if (!std::isfinite(value) || !std::isfinite(reference)) throw Error("grid vectors: non-finite figure");
          double ofBound = outsideOfBound(value, reference, reference, share, floorNs);
          out.push_back({point, arcClass, groupLabel(arc), "ccs grid", figure, value, reference, ofBound, ofBound});
        }
      }
    }
  }
  if (out.empty()) throw Error("grid vectors: " + cell.name + " has no output_current vectors");
  return out;
}

}
