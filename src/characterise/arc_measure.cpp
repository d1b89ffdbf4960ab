// Arc measurement
#include "characterise/run.h"

namespace vorcc::characterise {

// Change this with arcMeasure's results, so that the cache keeps none from before
const char* const arcMeasureKey =
    "arc 4: vectors from the end of the coupling dip to the output's settling, knots at the output levels, points by "
    "area, energy parts for the static draws of the leakage runs";
const char* const disableMeasureKey =
    "disable 3: input threshold to a move of disable_move x VDD from the level at t0, energy parts for the static "
    "draws of the leakage runs after the edge and of the deck before it, run until the output settles at the pull's "
    "rail";
const char* const flopMeasureKey =
    "arc 4 on a flip-flop: vector times and reference_time counted from an edge start at startNs, energy parts for "
    "the static draws of the leakage runs";
const char* const ownMeasureKey =
    "arc 4 on a three-state output: vectors and load energy of the table's load, own capacitance included, energy "
    "parts for the static draws of the leakage runs";

spice::Measure arcMeasure(const Arc& arc, const ArcCase& arcCase, const Settings& settings, double disableMove,
                          double ownPf, const std::pair<std::string, std::string>& states,
                          const std::map<std::string, bool>& otherFinal) {
  double vdd = settings.setup.vdd;
  Thresholds thresholds = settings.thresholds;
  double settleShare = settings.settleShare;
  double settledDraw = settings.settledDrawW;
  double chargeShare = settings.chargeShare;
  double shapeShare = settings.shapeShare, shapeFloor = settings.shapeFloor;
  size_t vectorPoints = settings.vectorPoints;
  double vectorAreaShare = settings.vectorAreaShare;
  double startS = settings.startNs * 1e-9;
  bool released = arc.type == TimingType::threeStateDisable;
  return [=](const Point& point, const Waveform& wave) {
    const auto& time = wave.time;
    const auto& input = wave.column("v(" + arc.pin + ")");
    const auto& output = wave.column("v(" + arc.output + ")");
    double t0 = point.params.at("t0");
    double load = point.params.at("load_" + arc.output);
    // The vector charges the table's load, own capacitance included, as OpenSTA integrates it
    double tableLoad = load + ownPf * 1e-12;
    bool rising = arcCase.outputRising;
    double inputLevel = (arcCase.inputRising ? thresholds.inputRise : thresholds.inputFall) * vdd;

    // A flip-flop's preset must have settled its output before the edge
    double outputFrom = valueAt(time, output, t0);
    if (point.params.count("preset_settled") && !atRail({outputFrom}, vdd, settleShare))
      throw Error("point " + point.id + ": the preset left " + arc.output + " at " + std::to_string(outputFrom) +
                  " V when the edge starts");

    // A released output is timed to its move through the pull resistor
    double target = outputFrom + (rising ? disableMove : -disableMove) * vdd;
    if (released) {
      double reached = outputFrom;
      for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= t0) reached = rising ? std::max(reached, output[i]) : std::min(reached, output[i]);
      if (rising ? reached < target : reached > target)
        throw spice::WindowTooShort(arc.output + " released from " + std::to_string(outputFrom) + " V reached only " +
                                    std::to_string(reached) + " V of " + std::to_string(target) + " V");
      // The supply keeps drawing while the pull moves the output, through the
      // output's own capacitance to VPB (ebufn_4 from low: -20.1 fJ once the
      // move was timed, -25.8 fJ at the rail), so the energy waits for the rail
      if (!settled(output, rising, vdd, settleShare))
        throw spice::WindowTooShort(arc.output + " released at " + std::to_string(output.back()) +
                                    " V at the end of the window, short of the pull's rail");
    } else if (!settled(output, rising, vdd, settleShare)) {
      throw spice::WindowTooShort("output at " + std::to_string(output.back()) + " V at the end of the window");
    }

    // Run until every other output has settled at its final level too,
    // because the supply energy must hold their switching as well. fa_2's SUM
    // follows COUT, and at the smallest loads it had not left its first rail
    // when COUT settled.
    for (size_t column = 6; column < wave.names.size(); ++column) {
      const auto& name = wave.names[column];
      const auto& other = wave.column(name);
      auto final = otherFinal.find(name.substr(2, name.size() - 3));
      bool done = final == otherFinal.end() ? atRail(other, vdd, settleShare)
                                            : settled(other, final->second, vdd, settleShare);
      if (!done) throw spice::WindowTooShort(name + " at " + std::to_string(other.back()) + " V at the end of the window");
    }

    // On a cell with several outputs, run until the supply draw has settled as well
    const auto& pwr = wave.column("i(Vvpwr)");
    const auto& pb = wave.column("i(Vvpb)");
    double lastDraw = finalDraw(pwr, pb, vdd);
    if (wave.names.size() > 6 && lastDraw > settledDraw)
      throw spice::WindowTooShort("supply draw of " + std::to_string(lastDraw * 1e6) + " uW at the end of the window");
    double inputMid = crossing(time, input, inputLevel, arcCase.inputRising, t0);
    boost::json::object result;
    if (released) {
      result["delay"] = crossing(time, output, target, rising, t0) - inputMid;
      result["transition"] = 0.0;
    } else {
      EdgeTiming timing = measureEdge(time, input, output, arcCase.inputRising, rising, vdd, thresholds, t0);
      result["delay"] = timing.delay;
      result["transition"] = timing.transition;

      // Output current until the output stays within settleShare of its rail
      // The vector starts where the output comes back to its first level after
      // the input's coupling has pushed it the other way, because prima reads a
      // vector as current against voltage and gave negative delays on that dip.
      // No charge is lost, since the output is back where it began there.
      // It ends at the output's settling, not at the window's end, which the
      // supply's settling sets.
      double vectorFrom = vectorStart(time, output, rising, vdd, thresholds, t0);
      double vectorTo = settleTime(time, output, rising, vdd, settleShare);
      auto knots = levelKnots(time, output, rising, vdd, tableLoad, thresholds, t0);
      std::vector<double> current = wave.column("i(Vload_" + arc.output + ")");
      for (double& value : current) value *= tableLoad / load;
      CurrentVector vector = resampleVector(time, current, vectorFrom, vectorTo, vectorPoints, knots, vectorAreaShare);
      checkCharge(vectorCharge(vector),
                  tableLoad * (valueAt(time, output, vectorTo) - valueAt(time, output, vectorFrom)), chargeShare,
                  "point " + point.id);
      checkVectorShape(vector, tableLoad, vdd, rising, thresholds, inputMid, timing, shapeShare, shapeFloor,
                       "point " + point.id);
      // Count a flip-flop's vector from an edge that starts at startNs, as a
      // combinational cell's does, because OpenSTA keeps one reference_time
      // per slew and a flip-flop's preset before t0 grows with the load
      double shift = t0 - startS;
      boost::json::array vectorTime, vectorCurrent;
      for (double t : vector.time) vectorTime.push_back(t - shift);
      for (double i : vector.current) vectorCurrent.push_back(i);
      result["vector_time"] = vectorTime;
      result["vector_current"] = vectorCurrent;
    }

    // Receiver charge up to the input's delay threshold and from there to the end of the ramp
    double rampEnd = t0 + point.params.at("slew") / 0.6;
    const auto& pinCurrent = wave.column("i(" + vin(arc.pin) + ")");
    std::vector<double> into(pinCurrent.size());
    for (size_t i = 0; i < into.size(); ++i) into[i] = -pinCurrent[i];
    double start = valueAt(time, input, t0), end = valueAt(time, input, rampEnd);
    double c1 = integrate(time, into, t0, inputMid) / (inputLevel - start);
    double c2 = integrate(time, into, inputMid, rampEnd) / (end - inputLevel);

    // Supply energy less the charge that the table's load takes from the
    // supply, a three-state output's own capacitance included, because
    // OpenSTA counts that in the net's switching power. A released output's
    // load is charged by the pull resistor instead. The static draws of the
    // states come off once the leakage runs have given them.
    std::vector<double> drawn(time.size());
    for (size_t i = 0; i < time.size(); ++i) drawn[i] = -(pwr[i] + pb[i]) * vdd;
    double swing = output.back() - outputFrom;
    double loadEnergy = swing > 0 && !released ? tableLoad * vdd * swing : 0;
    // A released output is held against the pull resistor before the edge,
    // which the leakage runs lack, so the deck's own draw at t0 stands for it
    addEnergyParts(result, time, drawn, t0, inputMid, loadEnergy, states.first, states.second, released);
    result["reference_time"] = inputMid - (t0 - startS);
    result["c1"] = c1;
    result["c2"] = c2;
    return result;
  };
}

std::string measureKeyOf(TimingType type, bool threeStateOutput, bool severalOutputs, double settledDrawW) {
  std::string key = type == TimingType::threeStateDisable                               ? disableMeasureKey
                    : type == TimingType::risingEdge || type == TimingType::clear ? flopMeasureKey
                    : threeStateOutput                                                ? ownMeasureKey
                                                                                      : arcMeasureKey;
  return severalOutputs ? key + ", other outputs settled at their final levels, supply draw below " +
                              std::to_string(settledDrawW * 1e6) + " uW"
                        : key;
}

}
