#include "charact/cell_context.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "charact/output_stage.h"
#include "liberty/table.h"

namespace ubtau::charact {

namespace {

constexpr double femto = 1e-15;
constexpr double pico = 1e-12;
constexpr double nano = 1e-9;

}  // namespace

std::string unquote(std::string text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
    return text.substr(1, text.size() - 2);
  return text;
}

std::string pinLevels(const std::vector<std::string>& pins, const std::vector<bool>& values,
                      const std::string& separator) {
  std::string text;
  for (size_t i = 0; i < pins.size(); ++i)
    text += (i ? separator : "") + pins[i] + "=" + (values[i] ? "1" : "0");
  return text;
}

CellContext::CellContext(const CharacterizeOptions& options)
    : options_(options), corner_(spice::findCorner(options.corner)) {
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
}

const stage::OutputStage& CellContext::outputStage(const std::string& pin) const {
  for (const auto& stage : stages_)
    if (stage.pin == pin)
      return stage;
  throw std::runtime_error(options_.cell + " has no output " + pin);
}

double CellContext::ramp(double slew) const {
  const auto& thresholds = header_.thresholds;
  return slew * thresholds.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
}

// The 20-80 output slew of an X1 flip-flop is about 4 ns per pF at tt;
// 10 ns per pF leaves room for the whole edge at the slow corner.
double CellContext::settle(double rampTime, double load) const {
  return 0.4 * nano + 1.5 * rampTime + 10.0 * nano / pico * load;
}

// With reltol=1e-5 and trtol=0.3 the truncation error control resolves a
// 40 ps output edge under a 4 ns input ramp to 0.1 ps at a 100 ps ceiling;
// at the default trtol that edge came out 1.7 ps slow.
double CellContext::maxStep(double) const {
  return 100 * pico;
}

std::string CellContext::pointRules() const {
  std::ostringstream text;
  for (const auto* deck : {"ff_clock_to_output", "ff_async_to_output"}) {
    std::ifstream file(options_.projectRoot + "/decks/" + deck + ".sp");
    if (!file)
      throw std::runtime_error(options_.projectRoot + "/decks/" + deck + ".sp: cannot read");
    text << deck << "\n" << file.rdbuf() << "\n";
  }
  // every value the decks are filled with: options, thresholds, supply, the kit's files
  for (const auto& [key, value] : deckValues())
    text << key << " " << value << "\n";
  // the clock and clear runs cap their step at a sixteenth of the settle;
  // a change of the runs' code beyond these rules bumps the version
  text << "rules version 2\n";
  for (double slew : {0.01 * nano, 0.1 * nano, 1.0 * nano, 3.0 * nano})
    for (double load : {1 * femto, 10 * femto, 100 * femto, 1 * pico}) {
      double settleTime = settle(ramp(slew), load);
      text << "settle " << number(settleTime) << " step " << number(maxStep(ramp(slew))) << " ceiling "
           << number(std::min(maxStep(ramp(slew)), settleTime / 16)) << "\n";
    }
  return text.str();
}

std::string CellContext::number(double value) const {
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::vector<double> CellContext::axis(const std::string& templateName, const std::string& index) const {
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

double CellContext::smallestLoad() const {
  return axis("delay_template", "index_2").front() * header_.units.capacitance;
}

std::vector<std::string> CellContext::outputNames() const {
  std::vector<std::string> names;
  for (const auto& output : model_->outputs())
    names.push_back(output.name);
  return names;
}

spice::DeckTemplate::Values CellContext::deckValues() const {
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
std::string CellContext::instances() const {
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
std::string CellContext::held(const std::vector<std::string>& driven) const {
  std::ostringstream text;
  for (const auto& pin : model_->asyncPins()) {
    if (std::find(driven.begin(), driven.end(), pin.name) != driven.end())
      continue;
    text << "v" << pin.name << " " << pin.name << " 0 " << (pin.activeLevel ? "0" : "{vdd}") << "\n";
  }
  return text.str();
}

std::string CellContext::clockDataState(bool clock, const std::vector<bool>& data) const {
  const auto& pins = model_->dataPins();
  return model_->clock() + "=" + (clock ? "1" : "0") + (pins.empty() ? "" : ",") + pinLevels(pins, data, ",");
}

liberty::Group& CellContext::timingGroup(liberty::Group& cell, const std::string& pin, const std::string& related,
                                         const std::string& type) const {
  auto* pinGroup = cell.child("pin", pin);
  if (pinGroup)
    for (auto& timing : pinGroup->groups)
      if (timing.type == "timing" && unquote(timing.simple("related_pin").value_or("")) == related &&
          unquote(timing.simple("timing_type").value_or("")) == type)
        return timing;
  throw std::runtime_error(options_.cell + ": the template has no " + type + " timing group on " + pin +
                           " related to " + related);
}

liberty::Group& CellContext::powerGroup(liberty::Group& cell, const std::string& pin,
                                        const std::string& related) const {
  auto* pinGroup = cell.child("pin", pin);
  if (pinGroup)
    for (auto& power : pinGroup->groups)
      if (power.type == "internal_power" && unquote(power.simple("related_pin").value_or("")) == related)
        return power;
  throw std::runtime_error(options_.cell + ": the template has no internal_power group on " + pin + " related to " +
                           related);
}

void CellContext::addTable(liberty::Group& group, const std::string& type, const std::string& templateName,
                           const std::vector<double>& index1, const std::vector<double>& index2,
                           const std::vector<double>& valuesSi, double unit) const {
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

}  // namespace ubtau::charact
