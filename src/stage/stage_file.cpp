// Writer and reader of the stage file
#include "stage/stage_model.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace ubtau::stage {

namespace {

// Units of the file, as scales to SI
struct FileUnits {
  double time = 1e-12;
  double voltage = 1;
  double current = 1e-6;
  double capacitance = 1e-15;
};

const std::map<std::string, std::map<std::string, double>> knownUnits = {
    {"time", {{"fs", 1e-15}, {"ps", 1e-12}, {"ns", 1e-9}, {"s", 1}}},
    {"voltage", {{"mV", 1e-3}, {"V", 1}}},
    {"current", {{"nA", 1e-9}, {"uA", 1e-6}, {"mA", 1e-3}, {"A", 1}}},
    {"capacitance", {{"aF", 1e-18}, {"fF", 1e-15}, {"pF", 1e-12}, {"F", 1}}},
};

const char* const quantities[] = {"time", "voltage", "current", "capacitance"};

// Version 2 holds a whole grid per held side state of an arc
const char* const fileVersion = "2";

const std::set<std::string> keywords = {
    "stage_file", "cell",    "corner",     "supply", "temperature", "netlist",       "unit",         "number_format",
    "levels",     "outputs", "output",     "gate",   "device",      "grid_error",    "table",        "gate_voltages",
    "pin_voltages", "row",   "end_output", "arcs",   "arc",         "slews",         "loads",        "point",
    "end_arc"};

std::string show(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.12g", value + 0.0);
  return text;
}

std::string percentText(double share) {
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", 100 * share);
  return text;
}

bool isSpace(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

std::vector<std::string> splitFields(const std::string& line) {
  std::vector<std::string> fields;
  std::istringstream in(line);
  for (std::string field; in >> field;)
    fields.push_back(field);
  return fields;
}

}  // namespace

// Writer

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", value + 0.0);
  return text;
}

std::string numbers(const std::vector<double>& values, double unit) {
  std::string text;
  for (double value : values) {
    if (!std::isfinite(value))
      throw StageError("cannot write the number " + show(value));
    text += (text.empty() ? "" : " ") + number(value / unit);
  }
  return text;
}

// A name goes in as one field
const std::string& word(const std::string& text, const std::string& what) {
  bool blank = text.empty();
  for (char c : text)
    blank = blank || isSpace(c);
  if (blank)
    throw StageError("cannot write " + what + " '" + text + "': it must be one word without spaces");
  return text;
}

void writeTable(std::ostream& out, const std::string& name, const VoltageTable& table, double unit) {
  size_t gates = table.gateVoltages.size(), pins = table.pinVoltages.size();
  if (table.constant()) {
    if (pins != 0 || table.values.size() != 1)
      throw StageError("cannot write " + table.what + ": a constant table has one value and no pin voltages");
    out << "table " << name << " constant " << numbers(table.values, unit) << "\n";
    return;
  }
  if (gates < 2 || pins < 2 || table.values.size() != gates * pins)
    throw StageError("cannot write " + table.what + ": " + std::to_string(table.values.size()) + " values over " +
                     std::to_string(gates) + " x " + std::to_string(pins) + " voltages");

  out << "table " << name << " " << gates << " " << pins << "\n";
  out << "gate_voltages " << numbers(table.gateVoltages, 1) << "\n";
  out << "pin_voltages " << numbers(table.pinVoltages, 1) << "\n";
  for (size_t i = 0; i < gates; ++i) {
    std::vector<double> row(table.values.begin() + i * pins, table.values.begin() + (i + 1) * pins);
    out << "row " << numbers(row, unit) << "\n";
  }
}

void writeDevice(std::ostream& out, const char* type, const Device& device) {
  out << "device " << type << " " << word(device.name, "a device name") << " " << word(device.drain, "a drain")
      << " " << word(device.gate, "a gate") << " " << word(device.source, "a source") << " "
      << word(device.bulk, "a bulk") << " " << word(device.model, "a device model");
  for (const std::string& parameter : splitFields(device.parameters))
    out << " " << parameter;
  out << "\n";
}

void writeOutput(std::ostream& out, const StageFile& file, const StageModel& model, const FileUnits& units) {
  const OutputStage& stage = model.stage;
  if (stage.cell != file.cell)
    throw StageError("cannot write the output stage of " + stage.cell + " into the file of " + file.cell);
  if (!std::isfinite(model.gridError))
    throw StageError("cannot write the grid error " + show(model.gridError) + " of pin " + stage.pin);

  out << "output " << word(stage.pin, "an output pin") << "\n";
  out << "gate " << word(stage.gate, "a gate node") << "\n";
  writeDevice(out, "nmos", stage.nmos);
  writeDevice(out, "pmos", stage.pmos);
  out << "grid_error " << number(model.gridError) << "\n";
  writeTable(out, "current", model.current, units.current);
  writeTable(out, "drain_capacitance", model.drainCapacitance, units.capacitance);
  writeTable(out, "gate_drain_capacitance", model.gateDrainCapacitance, units.capacitance);
  out << "end_output\n";
}

void writeArc(std::ostream& out, const ArcWaveforms& arc, const FileUnits& units) {
  std::string name = arc.relatedPin + "-" + arc.pin + " " + arc.edge + " in " + arc.sideState;
  size_t slews = arc.slews.size(), loads = arc.loads.size();
  if (arc.points.size() != slews * loads)
    throw StageError("cannot write " + name + ": " + std::to_string(arc.points.size()) + " points for a " +
                     std::to_string(slews) + " x " + std::to_string(loads) + " grid");
  if (arc.edge != "rise" && arc.edge != "fall")
    throw StageError("cannot write " + name + ": the output's edge must be rise or fall");

  out << "arc " << word(arc.relatedPin, "a related pin") << " " << word(arc.pin, "an output pin") << " "
      << word(arc.timingType, "a timing type") << " " << arc.edge << " " << word(arc.sideState, "a side state")
      << "\n";
  out << "slews " << numbers(arc.slews, units.time) << "\n";
  out << "loads " << numbers(arc.loads, units.capacitance) << "\n";
  for (size_t i = 0; i < slews; ++i)
    for (size_t j = 0; j < loads; ++j) {
      const WaveformPoint& point = arc.points[i * loads + j];
      std::string where = "cannot write " + name + ": point " + std::to_string(i) + " " + std::to_string(j);
      if (point.times.size() != waveformLevels().size())
        throw StageError(where + " has " + std::to_string(point.times.size()) + " crossing times");
      if (point.sideState != arc.sideState)
        throw StageError(where + " is in side state " + point.sideState);
      out << "point " << i << " " << j << " " << point.sideState << " "
          << numbers({point.start, point.end}, units.voltage) << " " << numbers(point.times, units.time) << "\n";
    }
  out << "end_arc\n";
}

bool sameArc(const ArcWaveforms& one, const ArcWaveforms& other) {
  return std::tie(one.relatedPin, one.pin, one.edge, one.sideState) ==
         std::tie(other.relatedPin, other.pin, other.edge, other.sideState);
}

}  // namespace

void writeStageFile(std::ostream& out, const StageFile& file, const std::string& command) {
  if (command.find_first_of("\r\n") != std::string::npos)
    throw StageError("cannot write a command of more than one line into the stage file's title");
  if (!(file.vdd > 0) || !std::isfinite(file.vdd) || !std::isfinite(file.temperature))
    throw StageError("cannot write a supply of " + show(file.vdd) + " V or a temperature of " +
                     show(file.temperature) + " C");
  FileUnits units;

  // Header
  out << "# Generated by \"" << command << "\" from ngspice runs; do not edit.\n";
  out << "# A model's tables (like the current vectors of a CCS Liberty), read by ubtau only.\n";
  out << "stage_file " << fileVersion << "\n";
  out << "cell " << word(file.cell, "a cell") << "\n";
  out << "corner " << word(file.corner, "a corner") << "\n";
  out << "supply " << number(file.vdd / units.voltage) << "\n";
  out << "temperature " << number(file.temperature) << "\n";
  out << "netlist " << word(file.netlist, "a netlist name") << "\n";
  out << "unit time ps\nunit voltage V\nunit current uA\nunit capacitance fF\n";
  out << "number_format %.7g\n";
  out << "levels";
  for (double level : waveformLevels())
    out << " " << percentText(level);
  out << "\n";

  out << "outputs " << file.outputs.size() << "\n";
  for (const StageModel& model : file.outputs) {
    out << "\n";
    writeOutput(out, file, model, units);
  }

  out << "\narcs " << file.arcs.size() << "\n";
  for (size_t k = 0; k < file.arcs.size(); ++k) {
    const ArcWaveforms& arc = file.arcs[k];
    for (size_t earlier = 0; earlier < k; ++earlier)
      if (sameArc(file.arcs[earlier], arc))
        throw StageError("cannot write " + arc.relatedPin + "-" + arc.pin + " " + arc.edge + " in " + arc.sideState +
                         " twice");
    out << "\n";
    writeArc(out, arc, units);
  }
}

void writeStageFile(const std::string& path, const StageFile& file, const std::string& command) {
  std::ostringstream text;
  writeStageFile(text, file, command);
  std::ofstream out(path);
  if (!out)
    throw StageError(path + ": cannot open the file for writing");
  out << text.str();
  out.close();
  if (!out)
    throw StageError(path + ": cannot write the file");
}

// Reader

namespace {

struct Line {
  int number = 0;
  std::vector<std::string> fields;
};

class StageReader {
 public:
  StageReader(const std::string& path, const std::string& cell, const std::string& corner)
      : path_(path), cell_(cell), corner_(corner) {}

  StageFile read() {
    load();
    StageFile file;
    readHeader(file);

    const Line& outputs = take("outputs");
    fieldCount(outputs, 1);
    size_t outputCount = count(outputs, 1);
    for (size_t k = 0; k < outputCount; ++k) {
      if (!nextIs("output"))
        expectBlock("output", "outputs", outputCount, k);
      file.outputs.push_back(readOutput(file));
    }
    if (nextIs("output"))
      fail(peek().number, "an output block beyond the " + std::to_string(outputCount) + " that 'outputs' gives");

    const Line& arcs = take("arcs");
    fieldCount(arcs, 1);
    size_t arcCount = count(arcs, 1);
    for (size_t k = 0; k < arcCount; ++k) {
      if (!nextIs("arc"))
        expectBlock("arc", "arcs", arcCount, k);
      file.arcs.push_back(readArc(file));
    }
    if (nextIs("arc"))
      fail(peek().number, "an arc beyond the " + std::to_string(arcCount) + " that 'arcs' gives");

    if (position_ < lines_.size())
      fail(peek().number, "'" + peek().fields[0] + "' after the last arc");
    return file;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& reason) const {
    throw StageError(path_ + ":" + std::to_string(line) + ": " + reason);
  }

  void load() {
    std::error_code error;
    if (!std::filesystem::exists(path_, error))
      fail(0, "no such file");
    if (!std::filesystem::is_regular_file(path_, error))
      fail(0, "not a regular file");
    std::ifstream in(path_);
    if (!in)
      fail(0, "cannot open the file");
    std::string text;
    while (std::getline(in, text)) {
      ++lastLine_;
      size_t first = text.find_first_not_of(" \t\r");
      if (first == std::string::npos || text[first] == '#')
        continue;
      lines_.push_back({lastLine_, splitFields(text)});
    }
    if (in.bad())
      fail(lastLine_, "cannot read the file past this line");
  }

  // Lines in order

  bool nextIs(const std::string& keyword) const {
    return position_ < lines_.size() && lines_[position_].fields[0] == keyword;
  }

  const Line& peek() const { return lines_[position_]; }

  const Line& take(const std::string& keyword) {
    if (position_ == lines_.size())
      fail(lastLine_, "the file ends where '" + keyword + "' is expected");
    const Line& line = lines_[position_];
    const std::string& found = line.fields[0];
    if (keywords.count(found) == 0)
      fail(line.number, "unknown keyword '" + found + "'");
    if (found != keyword)
      fail(line.number, "'" + found + "' is out of order; '" + keyword + "' is expected");
    ++position_;
    return line;
  }

  [[noreturn]] void expectBlock(const std::string& keyword, const std::string& countKeyword, size_t count,
                                size_t found) {
    if (position_ == lines_.size())
      fail(lastLine_, "the file ends after " + std::to_string(found) + " of the " + std::to_string(count) + " " +
                          keyword + " blocks that '" + countKeyword + "' gives");
    if (keywords.count(peek().fields[0]) == 0)
      take(keyword);
    fail(peek().number, "'" + peek().fields[0] + "' where " + keyword + " block " + std::to_string(found + 1) +
                            " of " + std::to_string(count) + " is expected");
  }

  // Fields

  void fieldCount(const Line& line, size_t count) const {
    size_t found = line.fields.size() - 1;
    if (found != count)
      fail(line.number, "'" + line.fields[0] + "' takes " + std::to_string(count) + " fields, not " +
                            std::to_string(found));
  }

  double number(const Line& line, size_t index) const {
    const std::string& text = line.fields[index];
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    if (stop == text.c_str() || *stop != '\0' || !std::isfinite(value))
      fail(line.number, "'" + text + "' in '" + line.fields[0] + "' is not a finite number");
    return value;
  }

  size_t count(const Line& line, size_t index) const {
    const std::string& text = line.fields[index];
    bool digits = !text.empty() && text.size() <= 6;
    for (char c : text)
      digits = digits && std::isdigit(static_cast<unsigned char>(c));
    if (!digits)
      fail(line.number, "'" + text + "' in '" + line.fields[0] + "' is not a count");
    return std::stoul(text);
  }

  // The numbers after the keyword, scaled to SI; expected is 0 for any count
  std::vector<double> numbers(const Line& line, size_t first, size_t expected, double unit) const {
    if (expected > 0)
      fieldCount(line, first - 1 + expected);
    std::vector<double> values;
    for (size_t k = first; k < line.fields.size(); ++k)
      values.push_back(number(line, k) * unit);
    return values;
  }

  std::vector<double> axis(const Line& line, size_t expected, double unit) const {
    if (expected == 0 && line.fields.size() < 3)
      fail(line.number, "'" + line.fields[0] + "' needs two knots or more");
    std::vector<double> values = numbers(line, 1, expected, unit);
    for (size_t k = 1; k < values.size(); ++k)
      if (!(values[k] > values[k - 1]))
        fail(line.number, "'" + line.fields[0] + "' does not rise at '" + line.fields[k + 1] + "'");
    return values;
  }

  // Header

  void readHeader(StageFile& file) {
    const Line& version = take("stage_file");
    fieldCount(version, 1);
    if (version.fields[1] == "1")
      fail(version.number, "stage_file version 1 blends the side states of an arc's grid and is no longer read; "
                           "the cell must be characterised again (ubtau characterize)");
    if (version.fields[1] != fileVersion)
      fail(version.number, "stage_file version '" + version.fields[1] + "' is not " + fileVersion);

    const Line& cell = take("cell");
    fieldCount(cell, 1);
    if (cell.fields[1] != cell_)
      fail(cell.number, "the file is for cell " + cell.fields[1] + ", not " + cell_);
    file.cell = cell_;

    const Line& corner = take("corner");
    fieldCount(corner, 1);
    if (corner.fields[1] != corner_)
      fail(corner.number, "the file is for corner " + corner.fields[1] + ", not " + corner_);
    file.corner = corner_;

    // The supply is scaled once the voltage unit is known
    const Line& supply = take("supply");
    fieldCount(supply, 1);
    double supplyValue = number(supply, 1);
    if (!(supplyValue > 0))
      fail(supply.number, "the supply must be positive");

    const Line& temperature = take("temperature");
    fieldCount(temperature, 1);
    file.temperature = number(temperature, 1);

    const Line& netlist = take("netlist");
    fieldCount(netlist, 1);
    file.netlist = netlist.fields[1];

    readUnits();
    file.vdd = supplyValue * units_.voltage;

    const Line& format = take("number_format");
    fieldCount(format, 1);
    if (format.fields[1] != "%.7g")
      fail(format.number, "number format " + format.fields[1] + " where %.7g is written");

    readLevels();
  }

  void readUnits() {
    double* scales[] = {&units_.time, &units_.voltage, &units_.current, &units_.capacitance};
    for (size_t k = 0; k < 4; ++k) {
      const Line& line = take("unit");
      fieldCount(line, 2);
      if (line.fields[1] != quantities[k])
        fail(line.number, "the unit of " + line.fields[1] + " where that of " + quantities[k] + " is expected");
      const std::map<std::string, double>& known = knownUnits.at(quantities[k]);
      auto unit = known.find(line.fields[2]);
      if (unit == known.end()) {
        std::string names;
        for (const auto& [name, scale] : known)
          names += " " + name;
        fail(line.number, "unknown " + line.fields[1] + " unit '" + line.fields[2] + "' (known:" + names + ")");
      }
      *scales[k] = unit->second;
    }
  }

  void readLevels() {
    const Line& line = take("levels");
    const std::vector<double>& levels = waveformLevels();
    std::string expected;
    for (double level : levels)
      expected += " " + percentText(level);
    if (line.fields.size() - 1 != levels.size())
      fail(line.number, "'levels' gives " + std::to_string(line.fields.size() - 1) + " levels, not the " +
                            std::to_string(levels.size()) + " of" + expected);
    for (size_t k = 0; k < levels.size(); ++k)
      if (std::fabs(number(line, k + 1) / 100 - levels[k]) > 1e-9)
        fail(line.number, "level " + std::to_string(k + 1) + " is " + line.fields[k + 1] + " %, not " +
                              percentText(levels[k]) + " % (the levels are" + expected + ")");
  }

  // Outputs

  StageModel readOutput(const StageFile& file) {
    StageModel model;
    OutputStage& stage = model.stage;
    const Line& output = take("output");
    fieldCount(output, 1);
    stage.cell = file.cell;
    stage.pin = output.fields[1];
    for (const StageModel& earlier : file.outputs)
      if (earlier.stage.pin == stage.pin)
        fail(output.number, "a second output block for pin " + stage.pin);

    const Line& gate = take("gate");
    fieldCount(gate, 1);
    stage.gate = gate.fields[1];

    stage.nmos = readDevice("nmos", stage);
    stage.pmos = readDevice("pmos", stage);

    const Line& gridError = take("grid_error");
    fieldCount(gridError, 1);
    model.gridError = number(gridError, 1);
    if (model.gridError < 0)
      fail(gridError.number, "the grid error is a share and cannot be negative");

    model.current = readTable("current", units_.current, stage.pin + " current");
    int drainLine = position_ < lines_.size() ? lines_[position_].number : lastLine_;
    model.drainCapacitance = readTable("drain_capacitance", units_.capacitance, stage.pin + " pin capacitance");
    model.gateDrainCapacitance =
        readTable("gate_drain_capacitance", units_.capacitance, stage.pin + " gate to pin capacitance");
    checkPinTotal(model, drainLine);

    fieldCount(take("end_output"), 0);
    return model;
  }

  Device readDevice(const std::string& type, const OutputStage& stage) {
    const Line& line = take("device");
    if (line.fields.size() < 8)
      fail(line.number, "'device' takes 7 fields or more, not " + std::to_string(line.fields.size() - 1));
    if (line.fields[1] != type)
      fail(line.number, "device type '" + line.fields[1] + "' where the " + type + " is expected");

    Device device;
    device.name = line.fields[2];
    device.drain = line.fields[3];
    device.gate = line.fields[4];
    device.source = line.fields[5];
    device.bulk = line.fields[6];
    device.model = line.fields[7];
    for (size_t k = 8; k < line.fields.size(); ++k)
      device.parameters += (k == 8 ? "" : " ") + line.fields[k];
    if (device.drain != stage.pin || device.gate != stage.gate)
      fail(line.number, "device " + device.name + " has its drain on " + device.drain + " and gate on " +
                            device.gate + ", not on " + stage.pin + " and " + stage.gate);
    return device;
  }

  // The pin to ground part is the pin's total less the gate coupling. The
  // transistor model's capacitances are not reciprocal, so where both devices
  // conduct the coupling can exceed the total and that part goes below zero
  // (sg13g2_dfrbp_2 at ff). Only the total and the coupling must be positive,
  // which is checked at every knot of either table: both are bilinear, so the
  // sum is too on the joined knots.
  void checkPinTotal(const StageModel& model, int line) {
    const auto& drain = model.drainCapacitance;
    const auto& coupling = model.gateDrainCapacitance;
    auto knots = [&](auto member) {
      std::vector<double> joined;
      for (const auto* table : {&drain, &coupling})
        joined.insert(joined.end(), (table->*member).begin(), (table->*member).end());
      std::sort(joined.begin(), joined.end());
      joined.erase(std::unique(joined.begin(), joined.end()), joined.end());
      if (joined.empty())
        joined.push_back(0);
      return joined;
    };
    for (double gate : knots(&VoltageTable::gateVoltages))
      for (double pin : knots(&VoltageTable::pinVoltages))
        if (!(drain.at(gate, pin) + coupling.at(gate, pin) > 0))
          fail(line, "the " + model.stage.pin + " pin's total capacitance is not positive at gate " +
                                std::to_string(gate) + " V, pin " + std::to_string(pin) + " V");
  }

  // A capacitance may be one value; the coupling must be positive, and the
  // pin to ground part finite. The current is always a whole table
  VoltageTable readTable(const std::string& name, double unit, const std::string& what) {
    VoltageTable table;
    table.what = what;
    bool capacitance = name != "current";
    const Line& head = take("table");
    if (head.fields.size() < 2 || head.fields[1] != name)
      fail(head.number, "'table " + (head.fields.size() < 2 ? std::string() : head.fields[1]) + "' where 'table " +
                            name + "' is expected");
    bool coupling = name == "gate_drain_capacitance";
    auto checkPositive = [&](const Line& line) {
      if (capacitance)
        for (double value : table.values)
          if (coupling ? !(value > 0) : !std::isfinite(value))
            fail(line.number, "the " + what + (coupling ? " is not positive" : " is not a number"));
    };
    if (head.fields.size() == 4 && head.fields[2] == "constant") {
      if (!capacitance)
        fail(head.number, "the current is a table over both voltages, not one value");
      table.values.assign(1, number(head, 3) * unit);
      checkPositive(head);
      return table;
    }

    fieldCount(head, 3);
    size_t gates = count(head, 2), pins = count(head, 3);
    if (gates < 2 || pins < 2)
      fail(head.number, "a table needs two knots or more on each axis, not " + std::to_string(gates) + " x " +
                            std::to_string(pins));
    table.gateVoltages = axis(take("gate_voltages"), gates, units_.voltage);
    table.pinVoltages = axis(take("pin_voltages"), pins, units_.voltage);
    for (size_t i = 0; i < gates; ++i) {
      const Line& line = take("row");
      std::vector<double> row = numbers(line, 1, pins, unit);
      table.values.insert(table.values.end(), row.begin(), row.end());
      checkPositive(line);
    }
    if (nextIs("row"))
      fail(peek().number, "a row beyond the " + std::to_string(gates) + " of table " + name);
    return table;
  }

  // Arcs

  ArcWaveforms readArc(const StageFile& file) {
    ArcWaveforms arc;
    const Line& head = take("arc");
    fieldCount(head, 5);
    arc.relatedPin = head.fields[1];
    arc.pin = head.fields[2];
    arc.timingType = head.fields[3];
    arc.edge = head.fields[4];
    arc.sideState = head.fields[5];
    std::string name = arc.relatedPin + "-" + arc.pin + " " + arc.edge;
    if (arc.edge != "rise" && arc.edge != "fall")
      fail(head.number, "the output's edge '" + arc.edge + "' is neither rise nor fall");
    bool known = false;
    for (const StageModel& model : file.outputs)
      known = known || model.stage.pin == arc.pin;
    if (!known)
      fail(head.number, "arc " + name + " is to pin " + arc.pin + ", which has no output block");
    for (const ArcWaveforms& earlier : file.arcs) {
      if (std::tie(earlier.relatedPin, earlier.pin, earlier.edge) != std::tie(arc.relatedPin, arc.pin, arc.edge))
        continue;
      if (earlier.sideState == arc.sideState)
        fail(head.number, "a second arc " + name + " in side state " + arc.sideState);
      if (earlier.timingType != arc.timingType)
        fail(head.number, "arc " + name + " is " + arc.timingType + " in side state " + arc.sideState + " but " +
                              earlier.timingType + " in " + earlier.sideState);
    }

    arc.slews = axis(take("slews"), 0, units_.time);
    arc.loads = axis(take("loads"), 0, units_.capacitance);
    size_t levels = waveformLevels().size();
    for (size_t i = 0; i < arc.slews.size(); ++i)
      for (size_t j = 0; j < arc.loads.size(); ++j) {
        const Line& line = take("point");
        fieldCount(line, 5 + levels);
        if (count(line, 1) != i || count(line, 2) != j)
          fail(line.number, "point " + line.fields[1] + " " + line.fields[2] + " where point " +
                                std::to_string(i) + " " + std::to_string(j) + " is expected");
        WaveformPoint point;
        point.sideState = line.fields[3];
        if (point.sideState != arc.sideState)
          fail(line.number, "point " + line.fields[1] + " " + line.fields[2] + " is in side state " + point.sideState +
                                ", not in its arc's " + arc.sideState);
        point.start = number(line, 4) * units_.voltage;
        point.end = number(line, 5) * units_.voltage;
        if ((point.end > point.start) != (arc.edge == "fall"))
          fail(line.number, "the gate swings the same way as the output's " + arc.edge);
        point.times = numbers(line, 6, levels, units_.time);
        for (size_t k = 1; k < levels; ++k)
          if (!(point.times[k] > point.times[k - 1]))
            fail(line.number, "the time of level " + percentText(waveformLevels()[k]) + " % is not after that of " +
                                  percentText(waveformLevels()[k - 1]) + " %");
        arc.points.push_back(std::move(point));
      }
    if (nextIs("point"))
      fail(peek().number, "a point beyond the " + std::to_string(arc.slews.size()) + " x " +
                              std::to_string(arc.loads.size()) + " grid of " + name);

    fieldCount(take("end_arc"), 0);
    return arc;
  }

  std::string path_, cell_, corner_;
  std::vector<Line> lines_;
  size_t position_ = 0;
  int lastLine_ = 0;
  FileUnits units_;
};

}  // namespace

StageFile readStageFile(const std::string& path, const std::string& cell, const std::string& corner) {
  return StageReader(path, cell, corner).read();
}

}  // namespace ubtau::stage
