#include "charact/characterizer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <numeric>
#include <optional>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "charact/output_stage.h"
#include "charact/search.h"
#include "charact/stage_characterizer.h"

namespace ubtau::charact {

namespace {

constexpr double femto = 1e-15;
constexpr double pico = 1e-12;
constexpr double nano = 1e-9;

std::string unquote(std::string text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
    return text.substr(1, text.size() - 2);
  return text;
}

double mean(const std::vector<double>& values) {
  return std::accumulate(values.begin(), values.end(), 0.0) / static_cast<double>(values.size());
}

// Keeps the slowest value seen for each key
void keepGreatest(std::map<std::string, double>& kept, const std::map<std::string, double>& values) {
  for (const auto& [key, value] : values) {
    auto found = kept.find(key);
    if (found == kept.end()) {
      kept[key] = value;
    } else {
      std::vector<double> pair{found->second, value};
      found->second = pair[slowestIndex(pair)];
    }
  }
}

std::string bits(const std::vector<std::string>& pins, const std::vector<bool>& values,
                 const std::string& separator = " ") {
  std::string text;
  for (size_t i = 0; i < pins.size(); ++i)
    text += (i ? separator : "") + pins[i] + "=" + (values[i] ? "1" : "0");
  return text;
}

// The measures of the internal nodes at one edge
std::vector<std::string> probeNames(const FlipFlopModel& model, const std::string& edge) {
  std::vector<std::string> names;
  for (const auto& output : model.outputs())
    for (size_t k = 0; k < stage::waveformLevels().size(); ++k)
      names.push_back("stage_" + output.name + "_" + edge + "_" + std::to_string(k));
  return names;
}

}  // namespace

void keepSlowest(PointRun& kept, const PointRun& run) {
  for (const auto& [key, waveform] : run.waveforms) {
    auto colon = key.find(':');
    if (colon == std::string::npos)
      throw std::logic_error("waveform key " + key + " names no output");
    auto delayKey = "cell_" + key.substr(0, colon) + key.substr(colon);
    auto mine = run.values.find(delayKey);
    if (mine == run.values.end())
      throw std::logic_error("waveform " + key + " comes without its delay");
    auto found = kept.values.find(delayKey);
    if (found == kept.values.end() || slowestIndex({found->second, mine->second}) == 1)
      kept.waveforms[key] = waveform;
  }
  keepGreatest(kept.values, run.values);
}

void collectRuns(std::map<std::string, EdgeRuns>& edges, const std::vector<PointRun>& runs, size_t point) {
  for (const auto& run : runs)
    for (const auto& [key, waveform] : run.waveforms) {
      auto colon = key.find(':');
      if (colon == std::string::npos)
        throw std::logic_error("waveform key " + key + " names no output");
      auto sense = key.substr(0, colon), pin = key.substr(colon + 1);
      auto delay = run.values.find("cell_" + key);
      auto slew = run.values.find(sense + "_transition:" + pin);
      if (delay == run.values.end() || slew == run.values.end())
        throw std::logic_error("waveform " + key + " comes without its delay and slew");

      auto& edge = edges[key];
      auto& timings = edge.timings;
      size_t index = std::find_if(timings.begin(), timings.end(),
                                  [&](const StateTiming& timing) { return timing.state == waveform.sideState; }) -
                     timings.begin();
      if (index == timings.size()) {
        if (point != 0)
          throw std::logic_error("waveform " + key + " has side state " + waveform.sideState + " first at grid point " +
                                 std::to_string(point));
        timings.push_back({waveform.sideState, {}, {}});
        edge.waveforms.emplace_back();
      }
      if (timings[index].delays.size() != point)
        throw std::logic_error("waveform " + key + " has side state " + waveform.sideState + " twice at grid point " +
                               std::to_string(point));
      timings[index].delays.push_back(delay->second);
      timings[index].slews.push_back(slew->second);
      edge.waveforms[index].push_back(waveform);
    }
  for (const auto& [key, edge] : edges)
    for (const auto& timing : edge.timings)
      if (timing.delays.size() != point + 1)
        throw std::logic_error("waveform " + key + " has no run in side state " + timing.state + " at grid point " +
                               std::to_string(point));
}

Characterizer::Characterizer(const CharacterizeOptions& options, std::ostream& progress)
    : options_(options), progress_(progress), corner_(spice::findCorner(options.corner)) {
  prepare();
}

Characterizer::~Characterizer() = default;

void Characterizer::prepare() {
  kit_ = spice::locateKitFromEnvironment(options_.kitName);

  auto templatePath = options_.projectRoot + "/cells/" + options_.cell + ".lib";
  templateLibrary_ = liberty::readLibertyFile(templatePath);
  cellTemplate_ = templateLibrary_.child("cell", options_.cell);
  if (!cellTemplate_)
    throw liberty::LibertyError(templatePath, templateLibrary_.line, "no cell " + options_.cell);
  model_ = std::make_unique<FlipFlopModel>(*cellTemplate_);

  kitLibrary_ = liberty::readLibertyFile(kit_.liberty(corner_));
  header_ = liberty::readHeader(kitLibrary_);
  const auto& thresholds = header_.thresholds;
  if (thresholds.inputRise != thresholds.inputFall || thresholds.outputRise != thresholds.outputFall ||
      thresholds.slewLowerRise != thresholds.slewLowerFall || thresholds.slewUpperRise != thresholds.slewUpperFall)
    throw std::runtime_error(kit_.liberty(corner_) + ": rise and fall thresholds differ; the decks take one of each");

  ports_ = spice::subcircuitPorts(kit_.netlist, options_.cell);
  auto devices = subcircuitDevices(kit_.netlist, options_.cell);
  for (const auto& output : model_->outputs())
    stages_.push_back(findOutputStage(devices, options_.cell, output.name));
  if (options_.runFolder.empty())
    options_.runFolder = options_.projectRoot + "/build/run/" + options_.cell + "/" + options_.corner;
  session_ = std::make_unique<spice::NgspiceSession>(options_.runFolder, kit_.spiceInit, kit_.name);
  progress_ << options_.cell << " " << options_.corner << ": ngspice session in " << options_.runFolder << "\n";
}

double Characterizer::ramp(double slew) const {
  const auto& thresholds = header_.thresholds;
  return slew * thresholds.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
}

// The 20-80 output slew of an X1 flip-flop is about 4 ns per pF at tt;
// 10 ns per pF leaves room for the whole edge at the slow corner.
double Characterizer::settle(double rampTime, double load) const {
  return 0.4 * nano + 1.5 * rampTime + 10.0 * nano / pico * load;
}

// With reltol=1e-5 and trtol=0.3 the truncation error control resolves a
// 40 ps output edge under a 4 ns input ramp to 0.1 ps at a 100 ps ceiling;
// at the default trtol that edge came out 1.7 ps slow.
double Characterizer::maxStep(double) const {
  return 100 * pico;
}

std::string Characterizer::pointRules() const {
  std::ostringstream text;
  for (const auto* deck : {"ff_clock_to_output", "ff_async_to_output"}) {
    std::ifstream file(options_.projectRoot + "/decks/" + deck + ".sp");
    if (!file)
      throw std::runtime_error(options_.projectRoot + "/decks/" + deck + ".sp: cannot read");
    text << deck << "\n" << file.rdbuf() << "\n";
  }
  text << "options " << deckValues().at("options") << "\n";
  for (double slew : {0.01 * nano, 0.1 * nano, 1.0 * nano, 3.0 * nano})
    for (double load : {1 * femto, 10 * femto, 100 * femto, 1 * pico})
      text << "settle " << number(settle(ramp(slew), load)) << " step " << number(maxStep(ramp(slew))) << "\n";
  return text.str();
}

std::string Characterizer::number(double value) const {
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::vector<double> Characterizer::axis(const std::string& templateName, const std::string& index) const {
  for (const auto& type : {"lu_table_template", "power_lut_template"}) {
    const auto* group = templateLibrary_.child(type, templateName);
    if (!group)
      continue;
    const auto* attribute = group->attribute(index);
    if (!attribute || attribute->values.size() != 1)
      throw liberty::LibertyError(group->file, group->line, templateName + " has no " + index);
    std::vector<double> values;
    std::istringstream list(attribute->values.front());
    std::string item;
    while (std::getline(list, item, ','))
      values.push_back(std::stod(item));
    return values;
  }
  throw liberty::LibertyError(templateLibrary_.file, templateLibrary_.line, "no template " + templateName);
}

std::vector<std::string> Characterizer::outputNames() const {
  std::vector<std::string> names;
  for (const auto& output : model_->outputs())
    names.push_back(output.name);
  return names;
}

spice::DeckTemplate::Values Characterizer::deckValues() const {
  const auto& thresholds = header_.thresholds;
  return {
      {"cell", options_.cell},
      {"corner", corner_.name},
      {"model_library", kit_.modelLibrary},
      {"models", corner_.modelSection},
      {"netlist", kit_.netlist},
      {"temperature", number(corner_.temperature)},
      {"options", "reltol=1e-5 trtol=0.3"},
      {"vdd", number(corner_.vdd)},
      {"input_threshold", number(thresholds.inputRise)},
      {"output_threshold", number(thresholds.outputRise)},
      {"slew_lower", number(thresholds.slewLowerRise)},
      {"slew_upper", number(thresholds.slewUpperRise)},
      {"clock", model_->clock()},
  };
}

// The cell with every output loaded and a supply of its own
std::string Characterizer::instances() const {
  std::ostringstream text;
  text << "vdd_dut vdd_dut 0 {vdd}\nxdut";
  for (const auto& port : ports_) {
    if (port == "VDD")
      text << " vdd_dut";
    else if (port == "VSS")
      text << " 0";
    else if (std::find(model_->inputs().begin(), model_->inputs().end(), port) != model_->inputs().end())
      text << " " << port;
    else
      text << " o_" << port;
  }
  text << " " << options_.cell << "\n";
  for (const auto& output : model_->outputs())
    text << "cload_" << output.name << " o_" << output.name << " 0 {load}\n";
  return text.str();
}

// Sources that hold every clear and preset pin the deck does not drive at
// its inactive level
std::string Characterizer::held(const std::vector<std::string>& driven) const {
  std::ostringstream text;
  for (const auto& pin : model_->asyncPins()) {
    if (std::find(driven.begin(), driven.end(), pin.name) != driven.end())
      continue;
    text << "v" << pin.name << " " << pin.name << " 0 " << (pin.activeLevel ? "0" : "{vdd}") << "\n";
  }
  return text.str();
}

void Characterizer::load(const std::string& deck, const spice::DeckTemplate::Values& values,
                         const spice::DeckTemplate::Repeats& repeats) {
  if (!currentDeck_.empty())
    session_->run({"remcirc"});
  spice::DeckTemplate deckTemplate(options_.projectRoot + "/decks/" + deck + ".sp");
  auto path = options_.runFolder + "/" + deck + ".sp";
  deckTemplate.write(path, values, repeats);
  auto output = session_->run({"source " + deck + ".sp"});
  spice::checkSimulatorOutput(output, path);
  currentDeck_ = path;
}

spice::Measurements Characterizer::simulate(const std::map<std::string, double>& parameters,
                                     const std::vector<std::string>& required,
                                     const std::vector<std::string>& optional, const std::string& where,
                                     const FollowUp& followUp) {
  std::vector<std::string> commands;
  // ngspice keeps parameter names in lower case
  for (const auto& [name, value] : parameters) {
    std::string key = name;
    std::transform(key.begin(), key.end(), key.begin(), [](unsigned char c) { return std::tolower(c); });
    commands.push_back("alterparam " + key + "=" + number(value));
  }
  commands.push_back("reset");
  commands.push_back("run");
  auto place = currentDeck_ + " at " + where;
  auto output = session_->run(commands);
  spice::checkSimulatorOutput(output, place);
  auto result = spice::Measurements::parse(output, required, place, optional);
  if (followUp) {
    auto [commands, names] = followUp(result);
    auto more = session_->run(commands);
    spice::checkSimulatorOutput(more, place);
    result.merge(spice::Measurements::parse(more, names, place));
  }
  if (!dump_.empty())
    spice::checkSimulatorOutput(session_->run({"set wr_singlescale", "set numdgt=12", "wrdata raw_waveform.txt " + dump_,
                                        "unset wr_singlescale"}),
                         place);
  session_->run({"destroy all"});
  return result;
}

// The data before a clock edge and at it ("D=0>D=1"), which names the run
std::string Characterizer::clockSideState(const std::vector<bool>& before, const std::vector<bool>& at) const {
  const auto& data = model_->dataPins();
  return data.empty() ? std::string("-") : bits(data, before, ",") + ">" + bits(data, at, ",");
}

// Internal nodes of the output stages. The deck measures each node at the
// edge's start and at the end of its window; the crossings of every level of
// that swing are then measured on the same run, from the input's threshold.

std::string Characterizer::stageProbes(const std::vector<std::pair<std::string, std::string>>& edges) const {
  std::ostringstream text;
  for (const auto& [edge, end] : edges)
    for (size_t o = 0; o < stages_.size(); ++o) {
      auto name = model_->outputs()[o].name + "_" + edge;
      auto node = "v(xdut." + stages_[o].gate + ")";
      text << ".meas tran gate_start_" << name << " find " << node << " at={t" << edge << "}\n";
      text << ".meas tran gate_end_" << name << " find " << node << " at={" << end << "}\n";
    }
  return text.str();
}

std::vector<std::string> Characterizer::probeCommands(const spice::Measurements& values, const EdgeProbe& probe,
                                                      const std::string& where) const {
  std::vector<std::string> commands;
  const auto& levels = stage::waveformLevels();
  double vdd = corner_.vdd;
  for (size_t o = 0; o < stages_.size(); ++o) {
    const auto& output = model_->outputs()[o];
    auto name = output.name + "_" + probe.edge;
    double start = values["gate_start_" + name], end = values["gate_end_" + name];
    bool high = probe.state != output.inverted;
    // the gate swings against its output, from rail to rail within 10%
    if (!atRail(start, high, vdd) || !atRail(end, !high, vdd))
      throw spice::SimulationError(currentDeck_ + " at " + where + ": " + stages_[o].gate + " of " + output.name +
                            " moves from " + number(start) + " V to " + number(end) + " V at edge " + probe.edge);
    for (size_t k = 0; k < levels.size(); ++k)
      commands.push_back("meas tran stage_" + name + "_" + std::to_string(k) + " trig v(" + probe.input + ") val=" +
                         number(header_.thresholds.inputRise * vdd) + (probe.rising ? " rise=1" : " fall=1") +
                         " td=" + number(probe.start) + " targ v(xdut." + stages_[o].gate +
                         ") val=" + number(start + levels[k] * (end - start)) + " cross=1 td=" + number(probe.start));
  }
  return commands;
}

std::map<std::string, stage::WaveformPoint> Characterizer::probedWaveforms(const spice::Measurements& values,
                                                                           const EdgeProbe& probe,
                                                                           const std::string& where) const {
  std::map<std::string, stage::WaveformPoint> waveforms;
  const auto& levels = stage::waveformLevels();
  for (size_t o = 0; o < stages_.size(); ++o) {
    const auto& output = model_->outputs()[o];
    auto name = output.name + "_" + probe.edge;
    stage::WaveformPoint point;
    point.sideState = probe.sideState;
    point.start = values["gate_start_" + name];
    point.end = values["gate_end_" + name];
    for (size_t k = 0; k < levels.size(); ++k) {
      double time = values["stage_" + name + "_" + std::to_string(k)];
      if (!(time < probe.window - probe.crossing))
        throw spice::SimulationError(currentDeck_ + " at " + where + ": " + stages_[o].gate + " of " + output.name +
                              " crosses " + number(100 * levels[k]) + "% of its swing after the edge's window");
      point.times.push_back(time);
    }
    try {
      stage::GateWaveform check(point.times, point.start, point.end);
    } catch (const stage::StageError& error) {
      throw spice::SimulationError(currentDeck_ + " at " + where + ": " + stages_[o].gate + " of " + output.name + ": " +
                            error.what());
    }
    bool high = probe.state != output.inverted;
    waveforms[std::string(high ? "rise" : "fall") + ":" + output.name] = point;
  }
  return waveforms;
}

// Clock to output

PointRun Characterizer::clockToOutputRun(double slew, double load, const std::vector<bool>& prep,
                                        const std::vector<bool>& first, const std::vector<bool>& second,
                                        const std::string& where) {
  double rampTime = ramp(slew), settleTime = settle(rampTime, load), vdd = corner_.vdd;
  // the leakage average before each edge needs several steps inside it
  std::map<std::string, double> parameters{{"ramp", rampTime},
                                           {"load", load},
                                           {"settle", settleTime},
                                           {"tmax", std::min(maxStep(rampTime), settleTime / 16)}};
  const auto& data = model_->dataPins();
  for (size_t i = 0; i < data.size(); ++i) {
    parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
    parameters["p_" + data[i] + "_a"] = first[i] ? vdd : 0;
    parameters["p_" + data[i] + "_b"] = second[i] ? vdd : 0;
  }

  bool stateA = model_->nextState(first), stateB = model_->nextState(second);
  if (model_->nextState(prep) == stateA || stateA == stateB)
    throw std::runtime_error(where + ": side states do not switch the flip-flop");
  // the edges' windows, as the deck places them
  double window = rampTime + settleTime, firstEdge = 50 * pico + 2 * window;
  double crossing = header_.thresholds.inputRise * rampTime;
  std::vector<EdgeProbe> probes{
      {"a", model_->clock(), true, firstEdge, crossing, window, stateA, clockSideState(prep, first)},
      {"b", model_->clock(), true, firstEdge + 2 * window, crossing, window, stateB, clockSideState(first, second)}};

  std::vector<std::string> required{"q_a", "leak_a", "q_b", "leak_b"};
  for (const auto& output : model_->outputs())
    for (const auto* edge : {"a", "b"})
      for (const auto* measure : {"delay", "slew", "end", "gate_start", "gate_end"})
        required.push_back(std::string(measure) + "_" + output.name + "_" + edge);
  auto values = simulate(parameters, required, {}, where, [&](const spice::Measurements& measured) {
    std::pair<std::vector<std::string>, std::vector<std::string>> probing;
    for (const auto& probe : probes) {
      for (auto& command : probeCommands(measured, probe, where))
        probing.first.push_back(command);
      for (auto& name : probeNames(*model_, probe.edge))
        probing.second.push_back(name);
    }
    return probing;
  });

  // Every output carries the load, so each edge's internal energy is the
  // supply's less leakage and the charge of the outputs that rise; it goes
  // into the table of every output that switches at that edge.
  PointRun run;
  auto& result = run.values;
  for (const auto& probe : probes)
    for (auto& [key, point] : probedWaveforms(values, probe, where))
      run.waveforms[key] = point;
  for (const auto& [edge, state] : {std::pair<std::string, bool>{"a", stateA}, {"b", stateB}}) {

    double energy = -vdd * (values["q_" + edge] - values["leak_" + edge] * window);
    for (const auto& output : model_->outputs())
      if (state != output.inverted)
        energy -= load * vdd * vdd;
    for (const auto& output : model_->outputs()) {
      bool level = state != output.inverted;
      auto key = [&](const std::string& measure) { return measure + "_" + output.name + "_" + edge; };
      if (!atRail(values[key("end")], level, vdd))
        throw spice::SimulationError(currentDeck_ + " at " + where + ": " + output.name + " ends at " +
                              number(values[key("end")]) + " V after edge " + edge);
      std::string sense = level ? "rise" : "fall";
      result["cell_" + sense + ":" + output.name] = values[key("delay")];
      result[sense + "_transition:" + output.name] = std::fabs(values[key("slew")]) / header_.thresholds.slewDerate;
      result[sense + "_power:" + output.name] = energy;
    }
  }
  return run;
}

std::map<std::string, double> Characterizer::clockToOutputPoint(double slew, double load) {
  return clockToOutputKept(slew, load).values;
}

std::vector<PointRun> Characterizer::clockToOutputRuns(double slew, double load) {
  auto rising = model_->assignmentsFor(true);
  auto falling = model_->assignmentsFor(false);
  if (rising.empty() || falling.empty())
    throw std::runtime_error(options_.cell + ": next_state cannot take both values");
  std::vector<PointRun> runs;
  size_t count = std::max(rising.size(), falling.size());
  for (size_t k = 0; k < count; ++k) {
    const auto& first = rising[k % rising.size()];
    const auto& second = falling[k % falling.size()];
    auto where = "slew " + number(slew) + " s, load " + number(load) + " F, " +
                 bits(model_->dataPins(), first) + " then " + bits(model_->dataPins(), second);
    runs.push_back(clockToOutputRun(slew, load, second, first, second, where));
  }
  return runs;
}

PointRun Characterizer::clockToOutputKept(double slew, double load) {
  PointRun slowest;
  for (const auto& run : clockToOutputRuns(slew, load))
    keepSlowest(slowest, run);
  return slowest;
}

void Characterizer::loadClockToOutput() {
  auto values = deckValues();
  values["held"] = held({});
  values["instances"] = instances();
  values["stage_probes"] = stageProbes({{"a", "ta+h"}, {"b", "tb+h"}});
  load("ff_clock_to_output", values, {{"out", outputNames()}, {"data", model_->dataPins()}});
}

void Characterizer::loadAsyncToOutput(const AsyncPin& pin) {
  auto values = deckValues();
  values["held"] = held({pin.name});
  values["instances"] = instances();
  values["async"] = pin.name;
  values["stage_probes"] = stageProbes({{"a", "tb"}});
  load("ff_async_to_output", values, {{"out", outputNames()}, {"data", model_->dataPins()}});
}

void Characterizer::characterizeClockArcs(liberty::Group& cell) {
  loadClockToOutput();

  auto slews = axis("delay_template", "index_1"), loads = axis("delay_template", "index_2");
  std::map<std::string, std::vector<double>> tables;
  std::map<std::string, EdgeRuns> waveforms;
  for (size_t i = 0; i < slews.size(); ++i) {
    for (size_t j = 0; j < loads.size(); ++j) {
      auto runs = clockToOutputRuns(slews[i] * header_.units.time, loads[j] * header_.units.capacitance);
      PointRun point;
      for (const auto& run : runs)
        keepSlowest(point, run);
      for (const auto& [key, value] : point.values)
        tables[key].push_back(value);
      collectRuns(waveforms, runs, i * loads.size() + j);
    }
    progress_ << options_.cell << " " << options_.corner << ": " << model_->clock() << " to outputs, slew "
              << slews[i] << " done (" << (i + 1) << "/" << slews.size() << ")\n";
  }

  for (const auto& output : model_->outputs()) {
    auto& timing = timingGroup(cell, output.name, model_->clock(), "rising_edge");
    for (const auto* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
      addTable(timing, type, "delay_template", slews, loads, tables.at(std::string(type) + ":" + output.name),
               header_.units.time);
    auto& power = powerGroup(cell, output.name, model_->clock());
    for (const auto* type : {"rise_power", "fall_power"})
      addTable(power, type, "power_template", slews, loads, tables.at(std::string(type) + ":" + output.name),
               header_.units.capacitance * header_.units.voltage * header_.units.voltage);
    for (const auto* sense : {"rise", "fall"})
      addWaveforms(model_->clock(), output.name, "rising_edge", sense, slews, loads,
                   waveforms.at(std::string(sense) + ":" + output.name));
  }
}

void Characterizer::addWaveforms(const std::string& related, const std::string& pin, const std::string& timingType,
                                 const std::string& edge, const std::vector<double>& slews,
                                 const std::vector<double>& loads, const EdgeRuns& runs) {
  auto name = related + " to " + pin + " " + edge;
  auto held = chooseHeldStates(runs.timings);
  for (const auto& state : held) {
    size_t index = 0;
    while (runs.timings[index].state != state)
      ++index;
    const auto& points = runs.waveforms[index];
    if (points.size() != slews.size() * loads.size())
      throw std::runtime_error(options_.cell + ": " + name + " in " + state + " has " + std::to_string(points.size()) +
                               " waveforms for its grid");
    stage::ArcWaveforms arc;
    arc.relatedPin = related;
    arc.pin = pin;
    arc.timingType = timingType;
    arc.edge = edge;
    arc.sideState = state;
    for (double slew : slews)
      arc.slews.push_back(slew * header_.units.time);
    for (double load : loads)
      arc.loads.push_back(load * header_.units.capacitance);
    arc.points = points;
    stageFile_.arcs.push_back(std::move(arc));
  }

  std::string list;
  for (const auto& state : held)
    list += " " + state;
  progress_ << options_.cell << " " << options_.corner << ": " << name << " holds " << held.size() << " of "
            << runs.timings.size() << " side states:" << list << "\n";
}

// Clear and preset to output

PointRun Characterizer::asyncToOutputRun(const AsyncPin& pin, double slew, double load, bool clockSide,
                                        const std::vector<bool>& side, const std::string& where) {
  double rampTime = ramp(slew), settleTime = settle(rampTime, load), vdd = corner_.vdd;
  auto prepAssignments = model_->assignmentsFor(!pin.forcedState);
  if (prepAssignments.empty())
    throw std::runtime_error(options_.cell + ": no data value sets the state " + pin.name + " clears");
  const auto& prep = prepAssignments.front();

  std::map<std::string, double> parameters{{"ramp", rampTime},
                                           {"load", load},
                                           {"settle", settleTime},
                                           {"tmax", std::min(maxStep(rampTime), settleTime / 16)},
                                           {"p_clock_side", clockSide ? vdd : 0},
                                           {"async_on", pin.activeLevel ? vdd : 0},
                                           {"async_off", pin.activeLevel ? 0 : vdd}};
  const auto& data = model_->dataPins();
  for (size_t i = 0; i < data.size(); ++i) {
    parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
    parameters["p_" + data[i] + "_side"] = side[i] ? vdd : 0;
  }

  // an asserting fall crosses the threshold after 1 - threshold of its ramp
  double threshold = header_.thresholds.inputRise;
  double window = rampTime + settleTime;
  EdgeProbe probe{"a", pin.name, pin.activeLevel, 50 * pico + 2 * window,
                  (pin.activeLevel ? threshold : 1 - threshold) * rampTime, window, pin.forcedState,
                  model_->clock() + "=" + (clockSide ? "1" : "0") + (data.empty() ? "" : ",") + bits(data, side, ",")};

  std::vector<std::string> required{"q_a", "leak_a"};
  for (const auto& output : model_->outputs())
    for (const auto* measure : {"delay", "slew", "end", "gate_start", "gate_end"})
      required.push_back(std::string(measure) + "_" + output.name + "_a");
  auto values = simulate(parameters, required, {}, where, [&](const spice::Measurements& measured) {
    return std::make_pair(probeCommands(measured, probe, where), probeNames(*model_, "a"));
  });

  double energy = -vdd * (values["q_a"] - values["leak_a"] * window);
  for (const auto& output : model_->outputs())
    if (pin.forcedState != output.inverted)
      energy -= load * vdd * vdd;
  PointRun run;
  auto& result = run.values;
  run.waveforms = probedWaveforms(values, probe, where);
  for (const auto& output : model_->outputs()) {
    bool level = pin.forcedState != output.inverted;
    auto key = [&](const std::string& measure) { return measure + "_" + output.name + "_a"; };
    if (!atRail(values[key("end")], level, vdd))
      throw spice::SimulationError(currentDeck_ + " at " + where + ": " + output.name + " ends at " +
                            number(values[key("end")]) + " V");
    std::string sense = level ? "rise" : "fall";
    result["cell_" + sense + ":" + output.name] = values[key("delay")];
    result[sense + "_transition:" + output.name] = std::fabs(values[key("slew")]) / header_.thresholds.slewDerate;
    result[sense + "_power:" + output.name] = energy;
  }
  return run;
}

// Every side state in which the pin still forces the outputs: the clock at
// either level and every data value.
std::map<std::string, double> Characterizer::asyncToOutputPoint(const AsyncPin& pin, double slew, double load) {
  return asyncToOutputKept(pin, slew, load).values;
}

std::vector<PointRun> Characterizer::asyncToOutputRuns(const AsyncPin& pin, double slew, double load) {
  std::vector<PointRun> runs;
  const auto& data = model_->dataPins();
  size_t count = size_t(1) << data.size();
  for (bool clockSide : {false, true}) {
    for (size_t code = 0; code < count; ++code) {
      std::vector<bool> side(data.size());
      for (size_t i = 0; i < side.size(); ++i)
        side[i] = (code >> i) & 1;
      auto where = pin.name + " slew " + number(slew) + " s, load " + number(load) + " F, " + model_->clock() + "=" +
                   (clockSide ? "1 " : "0 ") + bits(data, side);
      runs.push_back(asyncToOutputRun(pin, slew, load, clockSide, side, where));
    }
  }
  return runs;
}

PointRun Characterizer::asyncToOutputKept(const AsyncPin& pin, double slew, double load) {
  PointRun slowest;
  for (const auto& run : asyncToOutputRuns(pin, slew, load))
    keepSlowest(slowest, run);
  return slowest;
}

void Characterizer::characterizeAsyncArcs(liberty::Group& cell) {
  auto slews = axis("delay_template", "index_1"), loads = axis("delay_template", "index_2");
  for (const auto& pin : model_->asyncPins()) {
    loadAsyncToOutput(pin);

    std::map<std::string, std::vector<double>> tables;
    std::map<std::string, EdgeRuns> waveforms;
    for (size_t i = 0; i < slews.size(); ++i) {
      for (size_t j = 0; j < loads.size(); ++j) {
        auto runs = asyncToOutputRuns(pin, slews[i] * header_.units.time, loads[j] * header_.units.capacitance);
        PointRun point;
        for (const auto& run : runs)
          keepSlowest(point, run);
        for (const auto& [key, value] : point.values)
          tables[key].push_back(value);
        collectRuns(waveforms, runs, i * loads.size() + j);
      }
      progress_ << options_.cell << " " << options_.corner << ": " << pin.name << " to outputs, slew " << slews[i]
                << " done (" << (i + 1) << "/" << slews.size() << ")\n";
    }

    for (const auto& output : model_->outputs()) {
      bool rising = pin.forcedState != output.inverted;
      std::string sense = rising ? "rise" : "fall";
      auto& timing = timingGroup(cell, output.name, pin.name, rising ? "preset" : "clear");
      addTable(timing, "cell_" + sense, "delay_template", slews, loads, tables.at("cell_" + sense + ":" + output.name),
               header_.units.time);
      addTable(timing, sense + "_transition", "delay_template", slews, loads,
               tables.at(sense + "_transition:" + output.name), header_.units.time);
      auto& power = powerGroup(cell, output.name, pin.name);
      addTable(power, sense + "_power", "power_template", slews, loads, tables.at(sense + "_power:" + output.name),
               header_.units.capacitance * header_.units.voltage * header_.units.voltage);
      addWaveforms(pin.name, output.name, rising ? "preset" : "clear", sense, slews, loads,
                   waveforms.at(sense + ":" + output.name));
    }
  }
}

// Setup and hold of a data pin. The search variable is the time between the
// 50% points of data and clock: data before clock for setup, clock before
// the second data edge for hold.
double Characterizer::dataConstraint(const std::string& pin, bool hold, bool risingData, double dataSlew,
                                     double clockSlew) {
  double vdd = corner_.vdd, threshold = header_.thresholds.inputRise;
  double rampClock = ramp(clockSlew), rampData = ramp(dataSlew);
  double load = axis("delay_template", "index_2").front() * header_.units.capacitance;
  double settleTime = settle(rampClock, load);
  const auto& data = model_->dataPins();
  size_t index = std::find(data.begin(), data.end(), pin) - data.begin();

  double t0 = 50 * pico, window = rampClock + settleTime;
  double earliestData = t0 + window + rampClock + 0.2 * nano;
  double generous = 0.6 * nano + rampData + rampClock;
  double tight = -generous;
  double clockEdge = hold ? earliestData + 3 * rampData + rampClock + 0.8 * nano : earliestData + rampData + generous;
  double stop = clockEdge + 2 * rampClock + generous + 2 * rampData + settleTime + 0.5 * nano;

  auto sides = model_->sensitisingFor(pin);
  std::vector<double> constraints;
  for (const auto& side : sides) {
    auto withPin = [&](bool value) {
      auto assignment = side;
      assignment[index] = value;
      return assignment;
    };
    bool oldValue = !risingData;
    std::vector<bool> prep, mid, last;
    if (!hold) {
      prep = withPin(oldValue);
      mid = last = withPin(!oldValue);
    } else {
      prep = last = withPin(!oldValue);
      mid = withPin(oldValue);
    }
    bool target = model_->nextState(mid);

    std::map<std::string, double> reference;
    auto passes = [&](double offset) {
      std::map<std::string, double> parameters{
          {"ramp_clock", rampClock}, {"ramp_data", rampData}, {"load", load},
          {"tmax", maxStep(std::min(rampClock, rampData))},
          {"t0", t0}, {"h", window}, {"tc", clockEdge}, {"tstop", stop}};
      double clockMid = clockEdge + threshold * rampClock;
      if (!hold) {
        parameters["tdata1"] = clockMid - offset - threshold * rampData;
        parameters["tdata2"] = stop + nano;
      } else {
        parameters["tdata1"] = earliestData;
        parameters["tdata2"] = clockMid + offset - threshold * rampData;
      }
      for (size_t i = 0; i < data.size(); ++i) {
        parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
        parameters["p_" + data[i] + "_mid"] = mid[i] ? vdd : 0;
        parameters["p_" + data[i] + "_last"] = last[i] ? vdd : 0;
      }
      std::vector<std::string> required{"tin"}, optional;
      for (const auto& output : model_->outputs()) {
        required.push_back("end_" + output.name);
        optional.push_back("t50_" + output.name);
      }
      auto where = std::string(hold ? "hold" : "setup") + " of " + pin + (risingData ? " rising" : " falling") +
                   ", data slew " + number(dataSlew) + " s, clock slew " + number(clockSlew) + " s, offset " +
                   number(offset) + " s";
      auto values = simulate(parameters, required, optional, where);

      bool first = reference.empty();
      for (const auto& output : model_->outputs()) {
        Capture capture;
        capture.settled = atRail(values["end_" + output.name], target != output.inverted, vdd);
        capture.delay = values["t50_" + output.name] - values["tin"];
        if (first) {
          if (!capture.settled || std::isnan(capture.delay))
            return false;
          reference[output.name] = capture.delay;
        } else if (!passesPushOut(capture, reference[output.name])) {
          return false;
        }
      }
      return true;
    };

    Bisection search(generous, tight, options_.searchSteps);
    constraints.push_back(search.run(passes, currentDeck_ + ": " + (hold ? "hold of " : "setup of ") + pin));
  }
  return constraints[slowestIndex(constraints)];
}

void Characterizer::characterizeDataConstraints(liberty::Group& cell) {
  auto values = deckValues();
  values["held"] = held({});
  values["instances"] = instances();
  load("ff_data_constraint", values, {{"out", outputNames()}, {"data", model_->dataPins()}});

  auto dataSlews = axis("constraint_template", "index_1"), clockSlews = axis("constraint_template", "index_2");
  for (const auto& arc : model_->arcs()) {
    bool hold = arc.timingType == "hold_rising";
    if (arc.timingType != "setup_rising" && !hold)
      continue;
    if (arc.relatedPin != model_->clock())
      throw std::runtime_error(options_.cell + ": " + arc.timingType + " of " + arc.pin + " must relate to the clock");
    auto& timing = timingGroup(cell, arc.pin, arc.relatedPin, arc.timingType);
    for (bool rising : {true, false}) {
      std::vector<double> table;
      for (double dataSlew : dataSlews)
        for (double clockSlew : clockSlews)
          table.push_back(dataConstraint(arc.pin, hold, rising, dataSlew * header_.units.time,
                                         clockSlew * header_.units.time));
      addTable(timing, rising ? "rise_constraint" : "fall_constraint", "constraint_template", dataSlews, clockSlews,
               table, header_.units.time);
      progress_ << options_.cell << " " << options_.corner << ": " << arc.timingType << " " << arc.pin
                << (rising ? " rise" : " fall") << " done\n";
    }
  }
}

// Recovery and removal of a clear or preset pin against the clock
double Characterizer::asyncConstraint(const AsyncPin& pin, bool removal, double asyncSlew, double clockSlew) {
  double vdd = corner_.vdd, threshold = header_.thresholds.inputRise;
  double rampClock = ramp(clockSlew), rampAsync = ramp(asyncSlew);
  double load = axis("delay_template", "index_2").front() * header_.units.capacitance;
  double settleTime = settle(rampClock, load);
  auto capture = model_->assignmentsFor(!pin.forcedState);
  if (capture.empty())
    throw std::runtime_error(options_.cell + ": no data value sets the state " + pin.name + " clears");
  const auto& data = model_->dataPins();

  double generous = 0.6 * nano + rampAsync + rampClock, tight = -generous;
  double clockEdge = 0.2 * nano + 2 * rampAsync + rampClock + 0.8 * nano;
  double stop = clockEdge + 2 * rampClock + generous + 2 * rampAsync + settleTime;
  double clockMid = clockEdge + threshold * rampClock;

  std::map<std::string, double> reference;
  auto passes = [&](double offset) {
    double releaseMid = removal ? clockMid + offset : clockMid - offset;
    std::map<std::string, double> parameters{
        {"ramp_clock", rampClock}, {"ramp_async", rampAsync}, {"load", load},
        {"tmax", maxStep(std::min(rampClock, rampAsync))},
        {"async_on", pin.activeLevel ? vdd : 0}, {"async_off", pin.activeLevel ? 0 : vdd},
        {"tc", clockEdge}, {"trelease", releaseMid - threshold * rampAsync}, {"tstop", stop}};
    for (size_t i = 0; i < data.size(); ++i)
      parameters["p_" + data[i]] = capture.front()[i] ? vdd : 0;
    std::vector<std::string> required{"tin"}, optional;
    for (const auto& output : model_->outputs()) {
      for (const auto* measure : {"end_", "peak_", "dip_"})
        required.push_back(measure + output.name);
      optional.push_back("t50_" + output.name);
    }
    auto where = std::string(removal ? "removal" : "recovery") + " of " + pin.name + ", slew " + number(asyncSlew) +
                 " s, clock slew " + number(clockSlew) + " s, offset " + number(offset) + " s";
    auto values = simulate(parameters, required, optional, where);

    bool first = reference.empty();
    for (const auto& output : model_->outputs()) {
      if (removal) {
        bool forced = pin.forcedState != output.inverted;
        bool stays = forced ? values["dip_" + output.name] >= vdd * 0.9 : values["peak_" + output.name] <= vdd * 0.1;
        if (!stays)
          return false;
        continue;
      }
      Capture result;
      result.settled = atRail(values["end_" + output.name], !pin.forcedState != output.inverted, vdd);
      result.delay = values["t50_" + output.name] - values["tin"];
      if (first) {
        if (!result.settled || std::isnan(result.delay))
          return false;
        reference[output.name] = result.delay;
      } else if (!passesPushOut(result, reference[output.name])) {
        return false;
      }
    }
    return true;
  };

  Bisection search(generous, tight, options_.searchSteps);
  return search.run(passes, currentDeck_ + ": " + (removal ? "removal of " : "recovery of ") + pin.name);
}

void Characterizer::characterizeAsyncConstraints(liberty::Group& cell) {
  auto asyncSlews = axis("constraint_template", "index_1"), clockSlews = axis("constraint_template", "index_2");
  for (const auto& arc : model_->arcs()) {
    bool removal = arc.timingType == "removal_rising";
    if (arc.timingType != "recovery_rising" && !removal)
      continue;
    const auto& pin = model_->async(arc.pin);
    auto values = deckValues();
    values["held"] = held({pin.name});
    values["instances"] = instances();
    values["async"] = pin.name;
    load("ff_async_constraint", values, {{"out", outputNames()}, {"data", model_->dataPins()}});

    std::vector<double> table;
    for (double asyncSlew : asyncSlews)
      for (double clockSlew : clockSlews)
        table.push_back(asyncConstraint(pin, removal, asyncSlew * header_.units.time, clockSlew * header_.units.time));
    // the release is the constrained edge: a rise for an active-low pin
    auto& timing = timingGroup(cell, arc.pin, arc.relatedPin, arc.timingType);
    addTable(timing, pin.activeLevel ? "fall_constraint" : "rise_constraint", "constraint_template", asyncSlews,
             clockSlews, table, header_.units.time);
    progress_ << options_.cell << " " << options_.corner << ": " << arc.timingType << " " << arc.pin << " done\n";
  }
}

// Pulse widths

double Characterizer::clockPulse(bool high, double slew) {
  if (model_->asyncPins().empty())
    throw std::runtime_error(options_.cell + ": the clock pulse deck sets the state with a clear or preset pin");
  const auto& pin = model_->asyncPins().front();
  double vdd = corner_.vdd, rampTime = ramp(slew);
  double load = axis("delay_template", "index_2").front() * header_.units.capacitance;
  double settleTime = settle(rampTime, load);
  auto capture = model_->assignmentsFor(!pin.forcedState);
  const auto& data = model_->dataPins();

  double release = 50 * pico, start = release + rampTime + 0.5 * nano;
  double generous = 0.5 * nano + rampTime + settleTime, tight = 1 * pico;

  std::map<std::string, double> reference;
  auto passes = [&](double width) {
    auto shape = pulseShape(width, rampTime);
    std::map<std::string, double> parameters{
        {"ramp", rampTime}, {"load", load}, {"tmax", maxStep(rampTime)},
        {"c0", high ? 0 : vdd}, {"c1", high ? vdd : 0},
        {"async_on", pin.activeLevel ? vdd : 0}, {"async_off", pin.activeLevel ? 0 : vdd},
        {"trelease", release}, {"tp", start}, {"tup", shape.rise}, {"tflat", shape.flat}, {"peak", shape.peak},
        {"tstop", start + 2 * shape.rise + shape.flat + rampTime + settleTime}};
    for (size_t i = 0; i < data.size(); ++i)
      parameters["p_" + data[i]] = capture.front()[i] ? vdd : 0;
    std::vector<std::string> required{"tin"}, optional;
    for (const auto& output : model_->outputs()) {
      required.push_back("end_" + output.name);
      optional.push_back("t50_" + output.name);
    }
    auto where = std::string("clock ") + (high ? "high" : "low") + " pulse, slew " + number(slew) + " s, width " +
                 number(width) + " s";
    auto values = simulate(parameters, required, optional, where);

    bool first = reference.empty();
    for (const auto& output : model_->outputs()) {
      Capture result;
      result.settled = atRail(values["end_" + output.name], !pin.forcedState != output.inverted, vdd);
      result.delay = values["t50_" + output.name] - values["tin"];
      if (first) {
        if (!result.settled || std::isnan(result.delay))
          return false;
        reference[output.name] = result.delay;
      } else if (!passesPushOut(result, reference[output.name])) {
        return false;
      }
    }
    return true;
  };
  Bisection search(generous, tight, options_.searchSteps);
  return search.run(passes, currentDeck_ + std::string(": clock ") + (high ? "high" : "low") + " pulse");
}

double Characterizer::asyncPulse(const AsyncPin& pin, double slew) {
  double vdd = corner_.vdd, rampTime = ramp(slew);
  double load = axis("delay_template", "index_2").front() * header_.units.capacitance;
  double settleTime = settle(rampTime, load);
  auto capture = model_->assignmentsFor(!pin.forcedState);
  const auto& data = model_->dataPins();

  double t0 = 50 * pico, start = t0 + 3 * rampTime + 200 * pico + settleTime;
  double generous = 0.5 * nano + rampTime + settleTime, tight = 1 * pico;

  std::map<std::string, double> reference;
  auto passes = [&](double width) {
    auto shape = pulseShape(width, rampTime);
    std::map<std::string, double> parameters{
        {"ramp", rampTime}, {"load", load}, {"tmax", maxStep(rampTime)},
        {"async_on", pin.activeLevel ? vdd : 0}, {"async_off", pin.activeLevel ? 0 : vdd},
        {"t0", t0}, {"tp", start}, {"tup", shape.rise}, {"tflat", shape.flat}, {"peak", shape.peak},
        {"tstop", start + 2 * shape.rise + shape.flat + rampTime + settleTime}};
    for (size_t i = 0; i < data.size(); ++i)
      parameters["p_" + data[i]] = capture.front()[i] ? vdd : 0;
    std::vector<std::string> required{"tin"}, optional;
    for (const auto& output : model_->outputs()) {
      required.push_back("end_" + output.name);
      optional.push_back("t50_" + output.name);
    }
    auto where = pin.name + " pulse, slew " + number(slew) + " s, width " + number(width) + " s";
    auto values = simulate(parameters, required, optional, where);

    bool first = reference.empty();
    for (const auto& output : model_->outputs()) {
      Capture result;
      result.settled = atRail(values["end_" + output.name], pin.forcedState != output.inverted, vdd);
      result.delay = values["t50_" + output.name] - values["tin"];
      if (first) {
        if (!result.settled || std::isnan(result.delay))
          return false;
        reference[output.name] = result.delay;
      } else if (!passesPushOut(result, reference[output.name])) {
        return false;
      }
    }
    return true;
  };
  Bisection search(generous, tight, options_.searchSteps);
  return search.run(passes, currentDeck_ + ": " + pin.name + " pulse");
}

void Characterizer::characterizePulseWidths(liberty::Group& cell) {
  auto slews = axis("pulse_template", "index_1");
  for (const auto& arc : model_->arcs()) {
    if (arc.timingType != "min_pulse_width")
      continue;
    auto values = deckValues();
    values["instances"] = instances();
    auto& timing = timingGroup(cell, arc.pin, arc.relatedPin, arc.timingType);
    if (arc.pin == model_->clock()) {
      const auto& pin = model_->asyncPins().at(0);
      values["held"] = held({pin.name});
      values["async"] = pin.name;
      load("ff_clock_pulse", values, {{"out", outputNames()}, {"data", model_->dataPins()}});
      for (bool high : {true, false}) {
        std::vector<double> table;
        for (double slew : slews)
          table.push_back(clockPulse(high, slew * header_.units.time));
        addTable(timing, high ? "rise_constraint" : "fall_constraint", "pulse_template", slews, {}, table,
                 header_.units.time);
      }
    } else {
      const auto& pin = model_->async(arc.pin);
      values["held"] = held({pin.name});
      values["async"] = pin.name;
      load("ff_async_pulse", values, {{"out", outputNames()}, {"data", model_->dataPins()}});
      std::vector<double> table;
      for (double slew : slews)
        table.push_back(asyncPulse(pin, slew * header_.units.time));
      // an active-low pin's pulse is a low pulse
      addTable(timing, pin.activeLevel ? "rise_constraint" : "fall_constraint", "pulse_template", slews, {}, table,
               header_.units.time);
    }
    progress_ << options_.cell << " " << options_.corner << ": min_pulse_width " << arc.pin << " done\n";
  }
}

// Input pins: capacitance is charge over swing, internal energy is the
// supply's less leakage, with no output switching

void Characterizer::characterizeInputPins(liberty::Group& cell) {
  auto slews = axis("input_power_template", "index_1");
  double vdd = corner_.vdd;
  double outputLoad = axis("delay_template", "index_2").front() * header_.units.capacitance;
  for (const auto& pinName : model_->inputs()) {
    bool restHigh = false;
    for (const auto& pin : model_->asyncPins())
      if (pin.name == pinName)
        restHigh = !pin.activeLevel;

    auto values = deckValues();
    values["pin"] = pinName;
    std::ostringstream others;
    for (const auto& other : model_->inputs()) {
      if (other == pinName)
        continue;
      bool otherHigh = false;
      for (const auto& pin : model_->asyncPins())
        if (pin.name == other)
          otherHigh = !pin.activeLevel;
      others << "v" << other << " " << other << " 0 " << (otherHigh ? "{vdd}" : "0") << "\n";
    }
    values["held"] = others.str();
    values["instances"] = instances();
    load("input_pin", values, {{"out", outputNames()}});

    std::vector<double> riseCap, fallCap, risePower, fallPower;
    for (double slew : slews) {
      double rampTime = ramp(slew * header_.units.time), settleTime = settle(rampTime, outputLoad);
      std::map<std::string, double> parameters{{"ramp", rampTime},
                                               {"tmax", std::min(maxStep(rampTime), settleTime / 16)},
                                               {"settle", settleTime},
                                               {"load", outputLoad},
                                               {"rest", restHigh ? vdd : 0},
                                               {"active", restHigh ? 0 : vdd}};
      std::vector<std::string> required{"qpin_a", "qpin_b", "q_a", "q_b", "leak"};
      for (const auto& output : model_->outputs())
        for (const auto& measure : {"start_" + output.name, "end_" + output.name + "_a", "end_" + output.name + "_b"})
          required.push_back(measure);
      auto where = pinName + " pulse, slew " + number(slew * header_.units.time) + " s";
      auto measured = simulate(parameters, required, {}, where);

      for (const auto& output : model_->outputs()) {
        double start = measured["start_" + output.name];
        for (const auto* edge : {"_a", "_b"})
          if (std::fabs(measured["end_" + output.name + edge] - start) > 0.1 * vdd)
            throw spice::SimulationError(currentDeck_ + " at " + where + ": " + output.name + " switched");
      }
      double window = rampTime + settleTime;
      double capA = std::fabs(measured["qpin_a"]) / vdd, capB = std::fabs(measured["qpin_b"]) / vdd;
      double energyA = -vdd * (measured["q_a"] - measured["leak"] * window);
      double energyB = -vdd * (measured["q_b"] - measured["leak"] * window);
      // edge a leaves the resting level
      riseCap.push_back(restHigh ? capB : capA);
      fallCap.push_back(restHigh ? capA : capB);
      risePower.push_back(restHigh ? energyB : energyA);
      fallPower.push_back(restHigh ? energyA : energyB);
    }

    auto* pinGroup = cell.child("pin", pinName);
    double unit = header_.units.capacitance;
    pinGroup->setSimple("capacitance", liberty::formatNumber((mean(riseCap) + mean(fallCap)) / 2 / unit));
    pinGroup->setSimple("rise_capacitance", liberty::formatNumber(mean(riseCap) / unit));
    pinGroup->setSimple("fall_capacitance", liberty::formatNumber(mean(fallCap) / unit));
    pinGroup->setSimple("max_transition", liberty::formatNumber(axis("delay_template", "index_1").back()));

    if (auto* group = pinGroup->child("internal_power")) {
      double energyUnit = header_.units.capacitance * header_.units.voltage * header_.units.voltage;
      addTable(*group, "rise_power", "input_power_template", slews, {}, risePower, energyUnit);
      addTable(*group, "fall_power", "input_power_template", slews, {}, fallPower, energyUnit);
    }
    progress_ << options_.cell << " " << options_.corner << ": input pin " << pinName << " done\n";
  }
}

// Leakage: each state of the template is set up in a window of its own

void Characterizer::characterizeLeakage(liberty::Group& cell) {
  // a state's current settles to within 0.1% of its operating point in 20 us
  const double window = 20e-6, quiet = 1e-6, edge = 50 * pico, vdd = corner_.vdd;
  auto inputs = model_->inputs();

  struct State {
    std::map<std::string, bool> inputs;
    bool stored = false;
    liberty::Group* group = nullptr;
  };
  std::vector<State> states;
  for (auto& leakageGroup : cell.groups) {
    if (leakageGroup.type != "leakage_power")
      continue;
    auto* leakage = &leakageGroup;
    LogicFunction when(unquote(leakage->require("when")));
    std::vector<std::string> variables(when.variables().begin(), when.variables().end());
    std::vector<std::map<std::string, bool>> matches;
    for (size_t code = 0; code < (size_t(1) << variables.size()); ++code) {
      std::map<std::string, bool> assignment;
      for (size_t i = 0; i < variables.size(); ++i)
        assignment[variables[i]] = (code >> i) & 1;
      if (when.evaluate(assignment))
        matches.push_back(assignment);
    }
    if (matches.size() != 1)
      throw liberty::LibertyError(leakage->file, leakage->line, "leakage when \"" + when.text() +
                                                                    "\" must name exactly one state");
    State state;
    state.group = leakage;
    std::optional<bool> stored;
    for (const auto& [name, value] : matches.front()) {
      if (std::find(inputs.begin(), inputs.end(), name) != inputs.end()) {
        state.inputs[name] = value;
        continue;
      }
      bool found = false;
      for (const auto& output : model_->outputs())
        if (output.name == name) {
          found = true;
          bool implied = value != output.inverted;
          if (stored && *stored != implied)
            throw liberty::LibertyError(leakage->file, leakage->line, "leakage when \"" + when.text() +
                                                                          "\" is not a state of the cell");
          stored = implied;
        }
      if (!found)
        throw liberty::LibertyError(leakage->file, leakage->line, "unknown pin " + name + " in leakage when");
    }
    for (const auto& input : inputs)
      if (!state.inputs.count(input))
        throw liberty::LibertyError(leakage->file, leakage->line, "leakage when leaves " + input + " open");
    if (!stored)
      throw liberty::LibertyError(leakage->file, leakage->line, "leakage when does not give the stored state");
    state.stored = *stored;
    for (const auto& pin : model_->asyncPins())
      if (state.inputs[pin.name] == pin.activeLevel && state.stored != pin.forcedState)
        throw liberty::LibertyError(leakage->file, leakage->line,
                                    "leakage when \"" + when.text() + "\" contradicts " + pin.name);
    states.push_back(state);
  }
  if (states.empty())
    return;

  // piecewise-linear sources through the windows
  std::map<std::string, std::vector<std::pair<double, bool>>> levels;
  auto set = [&](const std::string& pin, double time, bool value) { levels[pin].push_back({time, value}); };
  for (size_t k = 0; k < states.size(); ++k) {
    double begin = k * window;
    auto capture = model_->assignmentsFor(states[k].stored).front();
    for (const auto& pin : model_->asyncPins())
      set(pin.name, begin, !pin.activeLevel);
    set(model_->clock(), begin, false);
    for (size_t i = 0; i < model_->dataPins().size(); ++i)
      set(model_->dataPins()[i], begin, capture[i]);
    set(model_->clock(), begin + 0.3 * nano, true);
    for (const auto& [pin, value] : states[k].inputs)
      set(pin, begin + 0.8 * nano, value);
  }
  std::ostringstream sources;
  for (const auto& [pin, changes] : levels) {
    sources << "v" << pin << " " << pin << " 0 pwl(0 " << (changes.front().second ? number(vdd) : "0");
    bool current = changes.front().second;
    for (const auto& [time, value] : changes) {
      if (value == current)
        continue;
      sources << " " << number(time + 1 * pico) << " " << (current ? number(vdd) : "0") << " "
              << number(time + 1 * pico + edge) << " " << (value ? number(vdd) : "0");
      current = value;
    }
    sources << ")\n";
  }
  std::vector<std::string> names;
  for (size_t k = 0; k < states.size(); ++k) {
    names.push_back("s" + std::to_string(k));
    sources << ".param s" << k << "_end=" << number((k + 1) * window) << "\n";
  }

  auto values = deckValues();
  values["window"] = number(window);
  values["quiet"] = number(quiet);
  values["stop"] = number(states.size() * window + 10 * pico);
  values["sources"] = sources.str();
  values["instances"] = instances();
  load("leakage", values, {{"state", names}, {"out", outputNames()}});

  std::vector<std::string> required;
  for (const auto& name : names) {
    required.push_back("leak_" + name);
    for (const auto& output : model_->outputs())
      required.push_back("q_" + name + "_" + output.name);
  }
  auto measured = simulate({{"load", axis("delay_template", "index_2").front() * header_.units.capacitance}},
                           required, {}, "every leakage state");

  std::vector<double> powers;
  for (size_t k = 0; k < states.size(); ++k) {
    for (const auto& output : model_->outputs())
      if (!atRail(measured["q_" + names[k] + "_" + output.name], states[k].stored != output.inverted, vdd))
        throw spice::SimulationError(currentDeck_ + ": state " + names[k] + " did not hold " + output.name);
    double power = -vdd * measured["leak_" + names[k]];
    if (!(power > 0))
      throw spice::SimulationError(currentDeck_ + ": state " + names[k] + " leaks " + number(power) + " W");
    powers.push_back(power);
    states[k].group->setSimple("value", liberty::formatNumber(power / header_.units.leakagePower));
  }
  cell.setSimple("cell_leakage_power", liberty::formatNumber(mean(powers) / header_.units.leakagePower));
  progress_ << options_.cell << " " << options_.corner << ": leakage of " << states.size() << " states done\n";
}

// Output stages: the two devices of every output on their own

const stage::OutputStage& Characterizer::outputStage(const std::string& pin) const {
  for (const auto& stage : stages_)
    if (stage.pin == pin)
      return stage;
  throw std::runtime_error(options_.cell + " has no output " + pin);
}

Characterizer::RawWaveform Characterizer::rawWaveform(const stage::ArcWaveforms& arc, size_t slewIndex,
                                                      size_t loadIndex) {
  const auto& point = arc.point(slewIndex, loadIndex);
  if (point.sideState != arc.sideState)
    throw std::runtime_error(arc.relatedPin + " to " + arc.pin + " " + arc.edge + " in " + arc.sideState +
                             ": point (" + std::to_string(slewIndex) + ", " + std::to_string(loadIndex) +
                             ") is in side state " + point.sideState);
  return rawWaveform(arc, arc.slews.at(slewIndex), arc.loads.at(loadIndex), arc.sideState);
}

Characterizer::RawWaveform Characterizer::rawWaveform(const stage::ArcWaveforms& arc, double slew, double load,
                                                      const std::string& wanted) {
  double rampTime = ramp(slew), settleTime = settle(rampTime, load), threshold = header_.thresholds.inputRise;
  double window = rampTime + settleTime, firstEdge = 50 * pico + 2 * window;
  auto where = arc.relatedPin + " to " + arc.pin + " " + arc.edge + " at slew " + number(slew) + " s, load " +
               number(load) + " F, " + wanted;
  bool high = arc.edge == "rise";
  bool inverted = false;
  for (const auto& output : model_->outputs())
    if (output.name == arc.pin)
      inverted = output.inverted;
  dump_ = "v(xdut." + outputStage(arc.pin).gate + ")";
  struct DumpOff {
    std::string& dump;
    ~DumpOff() { dump.clear(); }
  } dumpOff{dump_};

  // the run of the side state, as the tables made it
  PointRun run;
  double edgeStart = -1, crossing = 0;
  const auto& data = model_->dataPins();
  if (arc.timingType == "rising_edge") {
    loadClockToOutput();
    auto rising = model_->assignmentsFor(true), falling = model_->assignmentsFor(false);
    size_t count = std::max(rising.size(), falling.size());
    for (size_t k = 0; k < count && edgeStart < 0; ++k) {
      const auto& first = rising[k % rising.size()];
      const auto& second = falling[k % falling.size()];
      bool atFirst = (model_->nextState(first) != inverted) == high;
      if ((atFirst ? clockSideState(second, first) : clockSideState(first, second)) != wanted)
        continue;
      run = clockToOutputRun(slew, load, second, first, second, where);
      edgeStart = atFirst ? firstEdge : firstEdge + 2 * window;
      crossing = threshold * rampTime;
    }
  } else {
    const auto& pin = model_->async(arc.relatedPin);
    loadAsyncToOutput(pin);
    for (bool clockSide : {false, true})
      for (size_t code = 0; code < (size_t(1) << data.size()) && edgeStart < 0; ++code) {
        std::vector<bool> side(data.size());
        for (size_t i = 0; i < side.size(); ++i)
          side[i] = (code >> i) & 1;
        auto text = model_->clock() + "=" + (clockSide ? "1" : "0") + (data.empty() ? "" : ",") + bits(data, side, ",");
        if (text != wanted)
          continue;
        run = asyncToOutputRun(pin, slew, load, clockSide, side, where);
        edgeStart = firstEdge;
        crossing = (pin.activeLevel ? threshold : 1 - threshold) * rampTime;
      }
  }
  if (edgeStart < 0)
    throw std::runtime_error(where + ": no run of " + options_.cell + " has that side state");

  RawWaveform raw;
  raw.windowStart = -crossing;
  raw.delay = run.values.at("cell_" + arc.edge + ":" + arc.pin);
  raw.slew = run.values.at(arc.edge + "_transition:" + arc.pin);
  auto path = session_->runFolder() + "/raw_waveform.txt";
  std::ifstream in(path);
  if (!in)
    throw spice::SimulationError(where + ": no " + path);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    double time = 0, voltage = 0;
    std::string extra;
    if (!(words >> time >> voltage) || (words >> extra))
      throw spice::SimulationError(path + ": garbled line '" + line + "'");
    // ngspice leaves points femtoseconds apart after its breakpoints; as PWL
    // corners they stall the replay's own time step
    bool apart = raw.samples.empty() || time - edgeStart - crossing - raw.samples.back().first >= 1e-14;
    if (time >= edgeStart && time <= edgeStart + window && apart)
      raw.samples.push_back({time - edgeStart - crossing, voltage});
  }
  if (raw.samples.size() < 2)
    throw spice::SimulationError(path + ": no samples in the edge's window");
  return raw;
}

void Characterizer::characterizeStages() {
  if (!currentDeck_.empty()) {
    session_->run({"remcirc"});
    currentDeck_.clear();
  }
  StageCharacterizer characterizer(*session_, kit_, corner_, options_.projectRoot, progress_);
  for (const auto& stage : stages_)
    stageFile_.outputs.push_back(characterizer.characterize(stage));
}

// Writing

liberty::Group& Characterizer::timingGroup(liberty::Group& cell, const std::string& pin, const std::string& related,
                                           const std::string& type) {
  auto* pinGroup = cell.child("pin", pin);
  if (pinGroup)
    for (auto& timing : pinGroup->groups)
      if (timing.type == "timing" && unquote(timing.simple("related_pin").value_or("")) == related &&
          unquote(timing.simple("timing_type").value_or("")) == type)
        return timing;
  throw std::runtime_error(options_.cell + ": the template has no " + type + " timing group on " + pin +
                           " related to " + related);
}

liberty::Group& Characterizer::powerGroup(liberty::Group& cell, const std::string& pin, const std::string& related) {
  auto* pinGroup = cell.child("pin", pin);
  if (pinGroup)
    for (auto& power : pinGroup->groups)
      if (power.type == "internal_power" && unquote(power.simple("related_pin").value_or("")) == related)
        return power;
  throw std::runtime_error(options_.cell + ": the template has no internal_power group on " + pin + " related to " +
                           related);
}

void Characterizer::addTable(liberty::Group& group, const std::string& type, const std::string& templateName,
                             const std::vector<double>& index1, const std::vector<double>& index2,
                             const std::vector<double>& valuesSi, double unit) {
  liberty::Table table;
  table.index1 = index1;
  table.index2 = index2;
  for (double value : valuesSi) {
    if (!std::isfinite(value))
      throw std::runtime_error(options_.cell + ": " + type + " has a value that is not a number");
    table.values.push_back(value / unit);
  }
  group.groups.push_back(liberty::tableGroup(type, templateName, table));
}

liberty::Group libraryFor(const liberty::Group& kitLibrary, const liberty::Group& templateLibrary,
                          liberty::Group cell) {
  liberty::Group library;
  library.type = "library";
  std::string kitName = kitLibrary.name();
  std::string suffix = kitName.rfind("sg13g2_stdcell_", 0) == 0 ? kitName.substr(15) : kitName;
  library.names = {"ubtau_" + cell.name() + "_" + suffix};

  for (const auto& attribute : kitLibrary.attributes)
    if (attribute.name != "comment" && attribute.name != "date" && attribute.name != "revision")
      library.attributes.push_back(attribute);
  for (const auto& group : kitLibrary.groups)
    if (group.type != "cell" && group.type != "lu_table_template" && group.type != "power_lut_template")
      library.groups.push_back(group);

  for (const auto& group : templateLibrary.groups)
    if (group.type == "lu_table_template" || group.type == "power_lut_template")
      library.groups.push_back(group);
  library.groups.push_back(std::move(cell));
  return library;
}

liberty::Group Characterizer::run() {
  liberty::Group cell = *cellTemplate_;
  cell.setSimple("area", liberty::formatNumber(spice::lefArea(kit_.lef, options_.cell)));
  for (auto& pin : cell.groups)
    if (pin.type == "pin" && unquote(pin.simple("direction").value_or("")) == "output")
      pin.setSimple("max_capacitance", liberty::formatNumber(axis("delay_template", "index_2").back()));

  stageFile_ = {};
  stageFile_.cell = options_.cell;
  stageFile_.corner = corner_.name;
  stageFile_.vdd = corner_.vdd;
  stageFile_.temperature = corner_.temperature;
  stageFile_.netlist = kit_.netlist.substr(kit_.netlist.rfind('/') + 1);
  characterizeStages();

  characterizeClockArcs(cell);
  characterizeAsyncArcs(cell);
  characterizeDataConstraints(cell);
  characterizeAsyncConstraints(cell);
  characterizePulseWidths(cell);
  characterizeInputPins(cell);
  characterizeLeakage(cell);

  progress_ << options_.cell << " " << options_.corner << ": " << session_->transients() << " transients\n";
  return libraryFor(kitLibrary_, templateLibrary_, std::move(cell));
}

}  // namespace ubtau::charact
