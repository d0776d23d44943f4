#include "proof_deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <random>
#include <set>
#include <sstream>

#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/ngspice.h"
#include "solver/bench_deck.h"
#include "spef/spef_reader.h"

namespace ubtau::ceffbench {

namespace {

using spice::SimulationError;

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

using bench::lowerCase;
using bench::readText;

std::string outputNode(const std::string& pin) {
  return "o_" + lowerCase(pin);
}

// Liberty thresholds as voltages over vdd, in the order the edge crosses them
struct Levels {
  double input, output, first, last;
};

Levels levels(const ArcClass& arc, const ceff::DriverArc& driver) {
  const auto& thresholds = driver.header.thresholds;
  Levels result{};
  result.input = arc.async() ? thresholds.inputFall : thresholds.inputRise;
  if (arc.outputRises()) {
    result.output = thresholds.outputRise;
    result.first = thresholds.slewLowerRise;
    result.last = thresholds.slewUpperRise;
  } else {
    result.output = thresholds.outputFall;
    result.first = thresholds.slewUpperFall;
    result.last = thresholds.slewLowerFall;
  }
  return result;
}

}  // namespace

const std::vector<std::string>& proofCells() {
  static const std::vector<std::string> cells = {cellName, "sg13g2_dfrbp_2"};
  return cells;
}

void checkProofCell(const std::string& cell, const std::string& where) {
  const auto& cells = proofCells();
  if (std::find(cells.begin(), cells.end(), cell) == cells.end())
    throw std::invalid_argument(where + ": cell '" + cell + "' is none of the flip-flops the bench knows (" +
                                cells.front() + ", " + cells.back() + ")");
}

std::vector<std::string> parseCellList(const std::string& text) {
  std::vector<std::string> cells;
  size_t start = 0;
  while (true) {
    auto end = text.find(',', start);
    auto cell = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
    checkProofCell(cell, "--cells");
    if (std::find(cells.begin(), cells.end(), cell) != cells.end())
      throw std::invalid_argument("--cells: " + cell + " is named twice");
    cells.push_back(cell);
    if (end == std::string::npos)
      break;
    start = end + 1;
  }
  return cells;
}

const std::vector<ArcClass>& arcClasses() {
  static const std::vector<ArcClass> classes = {
      {"CLK", "Q", ceff::Edge::rise, "rising_edge"},  {"CLK", "Q", ceff::Edge::fall, "rising_edge"},
      {"CLK", "Q_N", ceff::Edge::rise, "rising_edge"}, {"CLK", "Q_N", ceff::Edge::fall, "rising_edge"},
      {"RESET_B", "Q", ceff::Edge::fall, "clear"},     {"RESET_B", "Q_N", ceff::Edge::rise, "preset"},
  };
  return classes;
}

std::string SideState::name() const {
  auto level = [](bool high) { return high ? "1" : "0"; };
  if (async)
    return std::string("CLK=") + level(clock) + ",D=" + level(data);
  return std::string("D=") + level(dataBefore) + ">D=" + level(dataAt);
}

namespace {

// "PIN=0" or "PIN=1"
bool parseLevel(const std::string& text, const std::string& pin, bool& level) {
  if (text.size() != pin.size() + 2 || text.compare(0, pin.size() + 1, pin + "=") != 0)
    return false;
  char value = text.back();
  if (value != '0' && value != '1')
    return false;
  level = value == '1';
  return true;
}

}  // namespace

SideState parseSideState(const ArcClass& arc, const std::string& name, const std::string& where) {
  SideState state;
  state.async = arc.async();
  bool parsed = false;
  if (state.async) {
    auto comma = name.find(',');
    parsed = comma != std::string::npos && parseLevel(name.substr(0, comma), "CLK", state.clock) &&
             parseLevel(name.substr(comma + 1), "D", state.data);
  } else {
    auto arrow = name.find('>');
    parsed = arrow != std::string::npos && parseLevel(name.substr(0, arrow), "D", state.dataBefore) &&
             parseLevel(name.substr(arrow + 1), "D", state.dataAt);
  }
  if (!parsed)
    throw SimulationError(where + ": side state '" + name + "' is not of the form " +
                          (state.async ? "CLK=0,D=1" : "D=0>D=1") + " that " + arc.label() + " takes");
  return state;
}

std::vector<SideState> parseHeldStates(const ArcClass& arc, const std::string& text, const std::string& where) {
  std::vector<SideState> states;
  size_t start = 0;
  while (true) {
    auto end = text.find(';', start);
    auto item = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
    auto state = parseSideState(arc, item, where);
    if (std::find(states.begin(), states.end(), state) != states.end())
      throw SimulationError(where + ": side state " + item + " is held twice in '" + text + "'");
    states.push_back(state);
    if (end == std::string::npos)
      break;
    start = end + 1;
  }
  return states;
}

std::string heldStatesText(const std::vector<SideState>& states) {
  std::string text;
  for (const auto& state : states)
    text += (text.empty() ? "" : ";") + state.name();
  return text;
}

std::string stateFolder(const std::string& state) {
  std::string name;
  for (char c : state)
    if (c == ',' || c == '>')
      name += '_';
    else if (c != '=')
      name += c;
  return name;
}

SideState clockDeckState(const ArcClass& arc) {
  SideState state;
  if (arc.async())
    throw std::invalid_argument(arc.label() + " is no clock arc");
  state.dataAt = (arc.output == "Q") == arc.outputRises();
  state.dataBefore = !state.dataAt;
  return state;
}

DeckState deckSideState(const ArcClass& arc, const std::string& deck, const std::string& where) {
  const std::string first = arc.async() ? "clock_side" : "d_prep", second = arc.async() ? "d_side" : "d_measured";
  const std::string commentStart = "* side state ";
  std::map<std::string, std::string> levels;
  std::vector<std::string> comments;
  int paramLines = 0;

  std::istringstream lines(deck);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.compare(0, commentStart.size(), commentStart) == 0) {
      comments.push_back(line.substr(commentStart.size()));
      continue;
    }
    std::istringstream words(line);
    std::string word;
    if (!(words >> word) || lowerCase(word) != ".param" || line.find(first + "=") == std::string::npos)
      continue;
    ++paramLines;
    while (words >> word) {
      auto equals = word.find('=');
      if (equals != std::string::npos)
        levels[word.substr(0, equals)] = word.substr(equals + 1);
    }
  }
  if (paramLines != 1 || comments.size() != 1)
    throw SimulationError(where + ": the deck has " + std::to_string(paramLines) + " .param lines of " + first +
                          " and " + std::to_string(comments.size()) + " side state comments, not one of each");

  DeckState result;
  result.comment = comments.front();
  result.levels.async = arc.async();
  auto read = [&](const std::string& key) {
    auto found = levels.find(key);
    if (found == levels.end())
      throw SimulationError(where + ": the deck sets no " + key);
    if (found->second != "0" && found->second != "{vdd}")
      throw SimulationError(where + ": the deck sets " + key + "=" + found->second + ", neither 0 nor {vdd}");
    return found->second == "{vdd}";
  };
  if (arc.async()) {
    result.levels.clock = read(first);
    result.levels.data = read(second);
  } else {
    result.levels.dataBefore = read(first);
    result.levels.dataAt = read(second);
  }
  return result;
}

void checkDeckState(const ArcClass& arc, const std::string& deck, const std::string& reportState,
                    const std::string& where) {
  auto reported = parseSideState(arc, reportState, where);
  auto written = deckSideState(arc, deck, where);
  if (written.levels != reported || written.comment != reported.name())
    throw SimulationError(where + ": the deck sets side state " + written.levels.name() + " (its comment says " +
                          written.comment + "), the report names " + reportState);
}

std::vector<cases::ManifestRow> selectRows(const std::vector<cases::ManifestRow>& rows,
                                           const std::vector<std::string>& names) {
  std::set<std::string> wanted(names.begin(), names.end());
  for (const auto& name : wanted) {
    bool found = std::any_of(rows.begin(), rows.end(), [&](const auto& row) { return row.name == name; });
    if (!found)
      throw std::invalid_argument("net " + name + " is not in the manifest");
  }
  std::vector<cases::ManifestRow> selected;
  for (const auto& row : rows)
    if (wanted.empty() ? row.inRange : wanted.count(row.name) > 0)
      selected.push_back(row);
  if (selected.empty())
    throw std::invalid_argument("the manifest has no net to run");
  return selected;
}

double ProofNet::totalLoad(bool outputRises) const {
  double total = wireCapacitance;
  for (const auto& sink : sinks)
    total += sink.capacitance(outputRises);
  return total;
}

ProofNet loadNet(const std::string& casesFolder, const cases::ManifestRow& row, const pi::LoadPins& rise,
                 const pi::LoadPins& fall) {
  namespace fs = std::filesystem;
  ProofNet net;
  net.name = row.name;
  net.spef = fs::absolute(fs::path(casesFolder) / row.spef).lexically_normal().string();
  net.deck = fs::absolute(fs::path(casesFolder) / row.deck).lexically_normal().string();

  auto tree = spef::readNet(net.spef);
  auto ports = spice::subcircuitPorts(net.deck, row.name);
  if (lowerCase(ports.front()) != lowerCase(cases::spiceNode(tree.name[0])))
    throw SimulationError(net.deck + " starts with port " + ports.front() + ", not the driver " + tree.name[0]);
  net.wireCapacitance = tree.totalCapacitance();
  net.driverPin = tree.name[0];

  std::map<std::string, const rctree::Pin*> sinkPins;
  for (const auto& pin : tree.pins)
    if (!pin.driver)
      sinkPins[lowerCase(cases::spiceNode(pin.name))] = &pin;
    else
      net.driverCell = pin.cell;
  for (size_t p = 1; p < ports.size(); ++p) {
    auto found = sinkPins.find(lowerCase(ports[p]));
    if (found == sinkPins.end())
      throw SimulationError(net.deck + ": port " + ports[p] + " is no sink pin of " + net.spef);
    const auto& pin = *found->second;
    ProofSink sink;
    sink.pin = pin.name;
    sink.node = "t_" + lowerCase(ports[p]);
    if (!pin.port) {
      sink.riseCapacitance = rise.capacitance(row.name, pin);
      sink.fallCapacitance = fall.capacitance(row.name, pin);
    }
    net.sinks.push_back(sink);
    sinkPins.erase(found);
  }
  if (!sinkPins.empty())
    throw SimulationError(net.spef + ": sink " + sinkPins.begin()->second->name + " is no port of " + net.deck);
  return net;
}

std::set<std::string> sinkCells(const std::string& casesFolder, const cases::ManifestRow& row) {
  namespace fs = std::filesystem;
  auto tree = spef::readNet(fs::absolute(fs::path(casesFolder) / row.spef).lexically_normal().string());
  std::set<std::string> cells;
  for (const auto& pin : tree.pins)
    if (!pin.driver && !pin.port)
      cells.insert(pin.cell);
  return cells;
}

std::string spefWithDriverPin(const std::string& text, const std::string& pin, const std::string& where,
                              const std::string& cell) {
  // the driver entry, with its cell set when one is given
  std::istringstream lines(text);
  std::string line, driver;
  std::ostringstream recelled;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
      fields.push_back(word);
    if (fields.size() >= 3 && fields[0] == "*I" && fields[2] == "O") {
      if (!driver.empty())
        throw SimulationError(where + ": two driver pins, " + driver + " and " + fields[1]);
      driver = fields[1];
      if (!cell.empty()) {
        auto mark = std::find(fields.begin() + 3, fields.end(), "*D");
        if (mark == fields.end() || mark + 1 == fields.end())
          throw SimulationError(where + ": driver " + driver + " names no cell (*D)");
        *(mark + 1) = cell;
        line.clear();
        for (const auto& field : fields)
          line += (line.empty() ? "" : " ") + field;
      }
    }
    recelled << line << "\n";
  }
  if (driver.empty())
    throw SimulationError(where + ": no *I entry of direction O");
  auto split = driver.find_last_of(":/.|");
  if (split == std::string::npos)
    throw SimulationError(where + ": driver " + driver + " names no instance pin");
  std::string renamed = driver.substr(0, split + 1) + pin;

  // every whole-word use of the pin
  std::string source = recelled.str();
  std::ostringstream out;
  auto boundary = [](char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; };
  for (size_t at = 0; at < source.size();) {
    bool starts = (at == 0 || boundary(source[at - 1])) && source.compare(at, driver.size(), driver) == 0;
    size_t end = at + driver.size();
    if (starts && (end == source.size() || boundary(source[end]))) {
      out << renamed;
      at = end;
    } else {
      out << source[at++];
    }
  }
  return out.str();
}

std::vector<ceff::SinkTiming> matchSinks(const ceff::DelayReport& report, const ProofNet& net) {
  std::map<std::string, const ceff::SinkTiming*> reported;
  for (const auto& sink : report.sinks) {
    bool known = std::any_of(net.sinks.begin(), net.sinks.end(), [&](const auto& own) { return own.pin == sink.pin; });
    if (!known)
      throw SimulationError("report sink " + sink.pin + " is not a sink of the deck of " + net.name);
    if (!reported.emplace(sink.pin, &sink).second)
      throw SimulationError("report sink " + sink.pin + " is given twice");
  }
  std::vector<ceff::SinkTiming> ordered;
  for (const auto& sink : net.sinks) {
    auto found = reported.find(sink.pin);
    if (found == reported.end())
      throw SimulationError("sink " + sink.pin + " of " + net.name + " is missing from the report");
    ordered.push_back(*found->second);
  }
  return ordered;
}

void checkReportPair(const ceff::DelayReport& stage, const ceff::DelayReport& thevenin, const std::string& where) {
  if (stage.driver != "stage" || thevenin.driver != "thevenin")
    throw SimulationError(where + ": the reports were driven by " + stage.driver + " and " + thevenin.driver +
                          ", not stage and thevenin");
  if (stage.ceff != thevenin.ceff)
    throw SimulationError(where + ": Ceff " + number(stage.ceff) + " F with the stage, " + number(thevenin.ceff) +
                          " F with the ramp behind Rd; they come from one iteration");
  if (stage.inputSlew != thevenin.inputSlew)
    throw SimulationError(where + ": input slew " + number(stage.inputSlew) + " s with the stage, " +
                          number(thevenin.inputSlew) + " s with the ramp behind Rd");
  if (thevenin.sideState != "-")
    throw SimulationError(where + ": the Thevenin report names side state " + thevenin.sideState + ", not -");

  std::set<std::string> stagePins, theveninPins;
  for (const auto& sink : stage.sinks)
    stagePins.insert(sink.pin);
  for (const auto& sink : thevenin.sinks)
    theveninPins.insert(sink.pin);
  for (const auto& pin : stagePins)
    if (!theveninPins.count(pin))
      throw SimulationError(where + ": sink " + pin + " is in the stage report and not in the Thevenin one");
  for (const auto& pin : theveninPins)
    if (!stagePins.count(pin))
      throw SimulationError(where + ": sink " + pin + " is in the Thevenin report and not in the stage one");
  if (stage.sinks.size() != thevenin.sinks.size())
    throw SimulationError(where + ": " + std::to_string(stage.sinks.size()) + " sink rows with the stage, " +
                          std::to_string(thevenin.sinks.size()) + " with the ramp behind Rd");
}

double unitUniform(std::uint64_t bits) {
  return static_cast<double>(bits >> 11) * 0x1.0p-53;
}

std::uint64_t jobSeed(std::uint64_t seed, const std::string& net, size_t arcIndex) {
  // FNV-1a of the name, so a net draws the same slews whatever else is run
  std::uint64_t hash = 0xcbf29ce484222325ull;
  for (unsigned char c : net) {
    hash ^= c;
    hash *= 0x100000001b3ull;
  }
  return seed + hash + arcIndex;
}

double drawSlew(std::uint64_t seed, const std::vector<double>& index) {
  if (index.size() < 2 || !(index.front() > 0) || !(index.back() > index.front()))
    throw std::invalid_argument("a slew index needs two rising positive values");
  std::mt19937_64 engine(seed);
  double span = std::log(index.back() / index.front());
  for (int attempt = 0; attempt < 10000; ++attempt) {
    double slew = index.front() * std::exp(span * unitUniform(engine()));
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", slew);
    slew = std::strtod(text, nullptr);
    bool near = std::any_of(index.begin(), index.end(),
                            [&](double value) { return std::fabs(slew - value) <= 0.01 * value; });
    if (!near && slew >= index.front() && slew <= index.back())
      return slew;
  }
  throw std::runtime_error("no slew off the index in 10000 draws");
}

bool startWithinRail(double value, double rail, double vdd) {
  return std::fabs(value - rail) <= 1e-3 * vdd;
}

Probes probes(const ArcClass& arc, const ProofNet& net, bool fullTree) {
  Probes result;
  result.driver = outputNode(arc.output);
  result.other = outputNode(arc.otherOutput());
  if (fullTree)
    for (const auto& sink : net.sinks)
      result.sinks.push_back(sink.node);
  return result;
}

double inputRamp(const ceff::DriverArc& arc, double slew) {
  const auto& thresholds = arc.header.thresholds;
  return slew * thresholds.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
}

// The heaviest in-range net at ss (0.24 pF behind about 6 kohm) comes within
// 0.1% of its rail about 7 RC after the edge. Two windows of 20 kohm times
// the load, the other output's included, sit between the capturing edge and
// the measured one, which leaves room for both outputs settling in turn.
double settleTime(double ramp, double load) {
  return 0.5e-9 + 1.5 * ramp + 20e3 * load;
}

std::string proofDeck(const DeckSetup& setup, const ProofNet& net, const ArcClass& arc,
                      const ceff::DriverArc& driver, const DeckPoint& point) {
  auto plan = probes(arc, net, point.fullTree);
  double ramp = inputRamp(driver, point.slew);
  double load = (point.fullTree ? net.totalLoad(arc.outputRises()) : point.ceff) + point.otherLoad;
  auto threshold = levels(arc, driver);

  // cell, supply and loads
  std::ostringstream instances;
  instances << "vdd_dut vdd_dut 0 {vdd}\nxdut";
  for (const auto& port : setup.cellPorts) {
    if (port == "VDD")
      instances << " vdd_dut";
    else if (port == "VSS")
      instances << " 0";
    else if (port == "Q" || port == "Q_N")
      instances << " " << outputNode(port);
    else
      instances << " " << port;
  }
  instances << " " << setup.cell << "\n";
  if (point.fullTree) {
    instances << ".include \"" << net.deck << "\"\n";
    instances << "xnet " << plan.driver;
    for (const auto& sink : net.sinks)
      instances << " " << sink.node;
    instances << " " << net.name << "\n";
    for (const auto& sink : net.sinks)
      instances << "cload_" << sink.node << " " << sink.node << " 0 " << number(sink.capacitance(arc.outputRises()))
                << "\n";
  } else {
    instances << "cload_" << plan.driver << " " << plan.driver << " 0 " << number(point.ceff) << "\n";
  }
  instances << "cother " << plan.other << " 0 " << number(point.otherLoad);

  spice::DeckTemplate::Values values{
      {"net", net.name},
      {"arc", arc.arc()},
      {"edge", arc.edgeName()},
      {"corner", setup.corner},
      {"header", setup.header},
      {"options", setup.options},
      {"ramp", number(ramp)},
      {"settle", number(settleTime(ramp, load))},
      {"tmax", number(setup.stepCeiling)},
      {"input_threshold", number(threshold.input)},
      {"output_threshold", number(threshold.output)},
      {"slew_first", number(threshold.first)},
      {"slew_last", number(threshold.last)},
      {"instances", instances.str()},
      {"other", plan.other},
      {"direction", arc.outputRises() ? "rise" : "fall"},
  };
  const auto& side = point.side;
  if (side.async != arc.async())
    throw SimulationError(arc.label() + ": side state " + side.name() + " is of the other kind of arc");
  values["side_state"] = side.name();
  auto level = [](bool high) { return high ? "{vdd}" : "0"; };
  std::string templateName;
  if (arc.async()) {
    templateName = "ceff_async_proof.sp";
    values["clock_side"] = level(side.clock);
    values["d_side"] = level(side.data);
  } else {
    // Q must move on the measured edge, so D's levels follow from the arc
    auto settable = clockDeckState(arc);
    if (side != settable)
      throw SimulationError(arc.label() + ": the side state " + side.name() + " cannot be set; the clock deck sets " +
                            settable.name());
    templateName = "ceff_clock_proof.sp";
    values["d_prep"] = level(side.dataBefore);
    values["d_measured"] = level(side.dataAt);
  }

  std::vector<std::string> probeNodes{plan.driver};
  probeNodes.insert(probeNodes.end(), plan.sinks.begin(), plan.sinks.end());
  spice::DeckTemplate deckTemplate(setup.templateFolder + "/" + templateName);
  return deckTemplate.expand(values, {{"probe", probeNodes}});
}

std::vector<std::string> subcircuitNames(const std::string& netlist) {
  std::ifstream file(netlist);
  if (!file)
    throw SimulationError(netlist + ": cannot open");
  std::vector<std::string> names;
  std::string line;
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    if (words >> keyword >> name && lowerCase(keyword) == ".subckt")
      names.push_back(name);
  }
  return names;
}

void runNgspice(const std::string& folder, const std::string& deck, const std::string& log,
                const std::string& spiceInit) {
  // The kit's start-up file leaves ngspice on two threads; the run is to
  // have one, as the sign-off's own start-up file gives it.
  if (!spiceInit.empty()) {
    std::ofstream copy(folder + "/.spiceinit");
    copy << readText(spiceInit) << "\nset num_threads=1\n";
    copy.close();
    if (!copy)
      throw SimulationError("cannot write " + folder + "/.spiceinit");
  }
  spice::Environment environment{{"OMP_NUM_THREADS", "1"}};
  if (!spiceInit.empty())
    environment.emplace_back("PDK", "ihp-sg13g2");
  spice::runProgram({"env", "-C", folder, "ngspice", "-b", deck}, folder + "/" + log, environment);
}

RunResult readRun(const std::string& logPath, const Probes& probes, const std::string& where) {
  std::ifstream file(logPath);
  if (!file)
    throw SimulationError(where + ": no ngspice log " + logPath);
  std::stringstream text;
  text << file.rdbuf();
  spice::checkSimulatorOutput(text.str(), where);

  std::vector<std::string> nodes{probes.driver};
  nodes.insert(nodes.end(), probes.sinks.begin(), probes.sinks.end());
  std::vector<std::string> required{"supply", "start_other"};
  for (const auto& node : nodes) {
    required.push_back("start_" + node);
    required.push_back("delay_" + node);
    required.push_back("slew_" + node);
  }
  auto values = spice::Measurements::parse(text.str(), required, where);
  for (const auto& name : required)
    if (!std::isfinite(values[name]))
      throw SimulationError(where + ": measure " + name + " is not a finite number");

  RunResult run;
  run.supply = values["supply"];
  run.otherStart = values["start_other"];
  for (const auto& node : nodes) {
    run.start[node] = values["start_" + node];
    run.delay[node] = values["delay_" + node];
    run.slew[node] = values["slew_" + node];
  }
  return run;
}

void keepSlowest(RunResult& kept, const RunResult& run) {
  if (kept.delay.empty()) {
    kept = run;
    return;
  }
  for (const auto& [node, delay] : run.delay) {
    auto found = kept.delay.find(node);
    if (found == kept.delay.end())
      throw std::logic_error("node " + node + " is in one run and not in the other");
    found->second = std::max(found->second, delay);
    kept.slew.at(node) = std::max(kept.slew.at(node), run.slew.at(node));
  }
  if (run.delay.size() != kept.delay.size())
    throw std::logic_error("runs of one job measure different nodes");
}

void checkStarts(const RunResult& run, const Probes& probes, bool outputRises, const std::string& where) {
  if (!(run.supply > 0))
    throw SimulationError(where + ": supply reads " + number(run.supply) + " V");
  double rail = outputRises ? 0 : run.supply, otherRail = outputRises ? run.supply : 0;
  auto check = [&](const std::string& node, double value, double expected) {
    if (!startWithinRail(value, expected, run.supply))
      throw SimulationError(where + ": " + node + " starts at " + number(value) + " V, not within 0.1% of vdd of " +
                            number(expected) + " V; the settling window is too short");
  };
  check(probes.other, run.otherStart, otherRail);
  for (const auto& [node, value] : run.start)
    check(node, value, rail);
}

}  // namespace ubtau::ceffbench
