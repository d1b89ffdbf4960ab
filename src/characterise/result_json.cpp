// Result files
#include "characterise/run.h"

namespace vorcc::characterise {

static boost::json::array tableJson(const Table& table) {
  boost::json::array rows;
  for (const auto& row : table.values) {
    boost::json::array values;
    for (double value : row) values.push_back(value);
    rows.push_back(values);
  }
  return rows;
}

static boost::json::array numbers(const std::vector<double>& values) {
  boost::json::array out;
  for (double value : values) out.push_back(value);
  return out;
}

boost::json::object resultJson(const CellResult& result) {
  boost::json::object out;
  out["cell"] = result.spec.name;
  out["status"] = result.failure.empty() ? "pass" : "fail";
  if (!result.failure.empty()) out["failure"] = result.failure;
  out["points"] = result.points;
  boost::json::array arcs;
  for (const auto& arc : result.arcs) {
    boost::json::object item;
    item["pin"] = arc.arc.pin;
    item["output"] = arc.arc.output;
    item["sense"] = senseName(arc.arc.sense);
    item["timing_type"] = timingTypeName(arc.arc.type);
    item["side_states"] = arc.arc.states.size();
    item["cases"] = arc.arc.cases.size();
    item["index_1"] = numbers(arc.all.cellRise.index1);
    item["index_2"] = numbers(arc.all.cellRise.index2);
    item["added_slews"] = numbers(arc.addedSlews);
    item["added_loads"] = numbers(arc.addedLoads);
    item["passes"] = arc.passes;
    item["worst_midpoint_error_of_bound"] = arc.worstMidpointError;
    item["cell_rise"] = tableJson(arc.all.cellRise);
    item["cell_fall"] = tableJson(arc.all.cellFall);
    item["rise_transition"] = tableJson(arc.all.riseTransition);
    item["fall_transition"] = tableJson(arc.all.fallTransition);
    if (std::isfinite(arc.all.outputCapacitanceRise)) item["c_out_rise_pf"] = arc.all.outputCapacitanceRise;
    if (std::isfinite(arc.all.outputCapacitanceFall)) item["c_out_fall_pf"] = arc.all.outputCapacitanceFall;
    boost::json::array riseStates, fallStates;
    for (size_t i = 0; i < arc.all.riseCase.size(); ++i)
      for (size_t j = 0; j < arc.all.riseCase[i].size(); ++j) {
        riseStates.push_back(boost::json::string(whenString(arc.arc.cases[arc.all.riseCase[i][j]].side)));
        fallStates.push_back(boost::json::string(whenString(arc.arc.cases[arc.all.fallCase[i][j]].side)));
      }
    item["slowest_rise_state"] = riseStates;
    item["slowest_fall_state"] = fallStates;
    size_t vectorPoints = 0, vectors = 0;
    for (const auto* grid : {&arc.all.riseVectors, &arc.all.fallVectors})
      for (const auto& row : *grid)
        for (const auto& vector : row) {
          vectorPoints = std::max(vectorPoints, vector.time.size());
          if (!vector.time.empty()) ++vectors;
        }
    item["output_current_vectors"] = vectors;
    item["output_current_most_points"] = vectorPoints;
    item["receiver_slews"] = numbers(arc.receiver.slews);
    item["receiver_capacitance1_rise"] = numbers(arc.receiver.c1Rise);
    item["receiver_capacitance1_fall"] = numbers(arc.receiver.c1Fall);
    item["receiver_capacitance2_rise"] = numbers(arc.receiver.c2Rise);
    item["receiver_capacitance2_fall"] = numbers(arc.receiver.c2Fall);

    // Each state's own tables, and the when groups written
    boost::json::array stateTables, groups;
    auto groupJson = [&](const GroupTables& tables) {
      boost::json::object group;
      group["when"] = groupWhen(arc.arc, tables.states);
      group["cell_rise"] = tableJson(tables.cellRise);
      group["cell_fall"] = tableJson(tables.cellFall);
      group["rise_transition"] = tableJson(tables.riseTransition);
      group["fall_transition"] = tableJson(tables.fallTransition);
      if (std::isfinite(tables.outputCapacitanceRise)) group["c_out_rise_pf"] = tables.outputCapacitanceRise;
      if (std::isfinite(tables.outputCapacitanceFall)) group["c_out_fall_pf"] = tables.outputCapacitanceFall;
      return group;
    };
    for (const auto& tables : arc.stateTables) stateTables.push_back(groupJson(tables));
    for (const auto& tables : arc.groups) {
      boost::json::object group = groupJson(tables);
      group["sdf_cond"] = groupSdfCond(arc.arc, tables.states);
      group["states"] = tables.states.size();
      groups.push_back(group);
    }
    item["state_tables"] = stateTables;
    item["when_groups"] = groups;
    arcs.push_back(item);
  }
  out["arcs"] = arcs;
  boost::json::array checks;
  for (const auto& check : result.constraints) {
    boost::json::object item;
    item["name"] = constraintName(check.spec);
    item["pin"] = check.spec.pin;
    item["related_pin"] = check.spec.related;
    item["timing_type"] = check.spec.type;
    item["table"] = check.spec.rising ? "rise_constraint" : "fall_constraint";
    item["when"] = check.spec.when;
    item["cases"] = check.spec.cases.size();
    item["status"] = check.failure.empty() ? "pass" : "fail";
    if (!check.failure.empty()) item["failure"] = check.failure;
    item["index_related"] = numbers(check.grid.related);
    item["index_pin"] = numbers(check.grid.pin);
    item["added_related"] = numbers(check.addedRelated);
    item["added_pin"] = numbers(check.addedPin);
    item["passes"] = check.passes;
    item["worst_midpoint_error_of_bound"] = check.worstMidpointError;
    boost::json::array rows;
    for (const auto& row : check.values) rows.push_back(numbers(row));
    item["values"] = rows;
    checks.push_back(item);
  }
  out["timing_checks"] = checks;
  boost::json::object capacitance;
  for (const auto& [pin, value] : result.capacitance) capacitance[pin] = boost::json::array{value.rise, value.fall};
  out["pin_capacitance_rise_fall_pf"] = capacitance;
  boost::json::object leakage;
  for (const auto& state : result.leakage) leakage[whenString(state.inputs)] = state.power;
  out["leakage_nw"] = leakage;
  return out;
}

}
