#include "histogram.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "proof_deck.h"

namespace ubtau::ceffbench {

namespace {

constexpr int edgeCount = 21;  // -1.0 to 1.0

// Each edge is k / 10.0 so that a value written as 0.3 sits exactly on its
// edge. Scaling the value instead (floor((x + 1) / 0.1)) puts 0.3 in [0.2, 0.3).
const std::array<double, edgeCount>& edges() {
  static const auto values = [] {
    std::array<double, edgeCount> result{};
    for (int k = -10; k <= 10; ++k)
      result[k + 10] = k / 10.0;
    return result;
  }();
  return values;
}

std::string formatted(const char* format, double value) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string showValue(double value) {
  return formatted("%.17g", value);
}

}  // namespace

// Histogram
int ErrorHistogram::binOf(double ratio) {
  if (!std::isfinite(ratio))
    throw std::invalid_argument("error ratio " + showValue(ratio) + " is not a finite number");
  if (ratio < -1.0)
    return 0;
  if (ratio > 1.0)
    return binCount - 1;

  const auto& bounds = edges();
  auto above = std::upper_bound(bounds.begin(), bounds.end(), ratio);
  int inside = static_cast<int>(above - bounds.begin()) - 1;
  return 1 + std::min(inside, edgeCount - 2);  // 1.0 itself is in the last inside bin
}

std::string ErrorHistogram::binLabel(int bin) {
  if (bin < 0 || bin >= binCount)
    throw std::out_of_range("no histogram bin " + std::to_string(bin));
  if (bin == 0)
    return "< -1";
  if (bin == binCount - 1)
    return "> 1";
  double low = edges()[bin - 1], high = edges()[bin];
  return formatted("[%.1f, ", low) + formatted("%.1f", high) + (bin == binCount - 2 ? "]" : ")");
}

void ErrorHistogram::add(double ratio) {
  ++counts_[binOf(ratio)];
  ++total_;
  worst_ = std::max(worst_, std::fabs(ratio));
}

// Rows file
namespace {

const std::vector<std::string>& columnNames() {
  static const std::vector<std::string> names = {
      "corner",      "cell",          "net",           "arc",         "edge",             "other_load",       "driver",
      "side_state",  "input_slew_ps", "ceff_ff",       "rd_ohm",      "rd_limited",       "sink",
      "ubtau_delay_ps", "ngspice_delay_ps", "delay_ratio", "ubtau_slew_ps", "ngspice_slew_ps", "slew_ratio"};
  return names;
}

constexpr double ratioTolerance = 1e-9;

std::vector<std::string> splitFields(const std::string& line, const std::string& where) {
  std::vector<std::string> fields;
  std::string field;
  bool inQuotes = false, quoted = false;
  for (size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    if (inQuotes) {
      if (c != '"')
        field += c;
      else if (i + 1 < line.size() && line[i + 1] == '"')
        field += line[++i];
      else
        inQuotes = false;
    } else if (c == ',') {
      fields.push_back(field);
      field.clear();
      quoted = false;
    } else if (c == '"' && field.empty() && !quoted) {
      inQuotes = quoted = true;
    } else if (c == '"' || quoted) {
      throw std::runtime_error(where + ": stray quote or text after a quoted field");
    } else {
      field += c;
    }
  }
  if (inQuotes)
    throw std::runtime_error(where + ": quoted field not closed");
  fields.push_back(field);
  return fields;
}

double number(const std::string& field, const std::string& column, const std::string& where) {
  size_t used = 0;
  double value = 0;
  bool parsed = !field.empty() && !std::isspace(static_cast<unsigned char>(field.front()));
  if (parsed) {
    try {
      value = std::stod(field, &used);
    } catch (const std::out_of_range&) {
      throw std::runtime_error(where + ": " + column + " '" + field + "' is out of the range of a double");
    } catch (const std::invalid_argument&) {
      parsed = false;
    }
  }
  if (!parsed || used != field.size())
    throw std::runtime_error(where + ": " + column + " '" + field + "' is not a number");
  if (!std::isfinite(value))
    throw std::runtime_error(where + ": " + column + " is " + field + ", not a finite number");
  return value;
}

const ArcClass& findArcClass(const std::string& arc, const std::string& edge, const std::string& where) {
  for (const auto& arcClass : arcClasses())
    if (arcClass.arc() == arc && arcClass.edgeName() == edge)
      return arcClass;
  throw std::runtime_error(where + ": arc class '" + arc + " " + edge + "' is none of the six");
}

Driver parseDriver(const std::string& name, const std::string& where) {
  for (Driver driver : drivers())
    if (driverName(driver) == name)
      return driver;
  throw std::runtime_error(where + ": unknown driver '" + name + "'");
}

OtherLoad parseOtherLoad(const std::string& name, const std::string& where) {
  for (OtherLoad load : {OtherLoad::ceff, OtherLoad::light})
    if (otherLoadName(load) == name)
      return load;
  throw std::runtime_error(where + ": unknown other_load '" + name + "'");
}

bool parseYesNo(const std::string& text, const std::string& column, const std::string& where) {
  if (text == "yes" || text == "no")
    return text == "yes";
  throw std::runtime_error(where + ": " + column + " '" + text + "' is neither yes nor no");
}

// The ratio column is what the bench computed in SI before the values were
// printed in ps, so we compare with a tolerance. Near zero the difference of
// two close delays loses digits, so the tolerance never drops below 1e-9 of
// the limit.
void checkRatio(double column, double ubtau, double ngspice, const std::string& name, const std::string& where) {
  double recomputed = errorRatio(ubtau, ngspice);
  if (std::fabs(recomputed - column) > ratioTolerance * std::max({std::fabs(column), recomputed, 1.0}))
    throw std::runtime_error(where + ": " + name + " is " + showValue(column) + ", its ps columns give " +
                             showValue(recomputed));
}

}  // namespace

std::vector<CornerRows> readRowsFile(const std::string& path, Driver driver, OtherLoad otherLoad) {
  std::ifstream file(path);
  if (!file)
    throw std::runtime_error(path + ": cannot open the rows file");

  std::string line;
  if (!std::getline(file, line))
    throw std::runtime_error(path + ": empty file, no header");
  if (!line.empty() && line.back() == '\r')
    line.pop_back();

  // Header
  auto header = splitFields(line, path + ":1");
  std::map<std::string, size_t> columnIndex;
  for (size_t i = 0; i < header.size(); ++i)
    if (!columnIndex.emplace(header[i], i).second)
      throw std::runtime_error(path + ":1: column " + header[i] + " appears twice");
  for (const auto& name : columnNames())
    if (columnIndex.count(name) == 0)
      throw std::runtime_error(path + ":1: no column " + name);

  // Rows
  std::vector<CornerRows> corners;
  std::set<std::string> seen;
  int lineNumber = 1;
  size_t rowCount = 0;
  while (std::getline(file, line)) {
    ++lineNumber;
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    const std::string where = path + ":" + std::to_string(lineNumber);
    if (line.empty())
      throw std::runtime_error(where + ": empty line");

    auto fields = splitFields(line, where);
    if (fields.size() != header.size())
      throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                               std::to_string(header.size()));
    auto text = [&](const std::string& name) -> const std::string& { return fields[columnIndex.at(name)]; };
    auto value = [&](const std::string& name) { return number(text(name), name, where); };
    auto nonEmpty = [&](const std::string& name) -> const std::string& {
      if (text(name).empty())
        throw std::runtime_error(where + ": empty " + name);
      return text(name);
    };

    SinkRow row;
    const std::string& corner = nonEmpty("corner");
    row.key.cell = text("cell");
    checkProofCell(row.key.cell, where);
    row.key.net = nonEmpty("net");
    const ArcClass& arcClass = findArcClass(text("arc"), text("edge"), where);
    row.key.arc = arcClass.arc();
    row.key.edge = arcClass.edgeName();
    row.key.otherLoad = parseOtherLoad(text("other_load"), where);
    row.driver = parseDriver(text("driver"), where);
    row.sideState = heldStatesText(parseHeldStates(arcClass, text("side_state"), where));
    row.inputSlew = value("input_slew_ps") * 1e-12;
    row.ceff = value("ceff_ff") * 1e-15;
    row.rd = value("rd_ohm");
    row.rdLimited = parseYesNo(text("rd_limited"), "rd_limited", where);
    row.sink = nonEmpty("sink");
    row.ubtauDelay = value("ubtau_delay_ps") * 1e-12;
    row.ngspiceDelay = value("ngspice_delay_ps") * 1e-12;
    row.delayRatio = value("delay_ratio");
    row.ubtauSlew = value("ubtau_slew_ps") * 1e-12;
    row.ngspiceSlew = value("ngspice_slew_ps") * 1e-12;
    row.slewRatio = value("slew_ratio");
    checkRatio(row.delayRatio, row.ubtauDelay, row.ngspiceDelay, "delay_ratio", where);
    checkRatio(row.slewRatio, row.ubtauSlew, row.ngspiceSlew, "slew_ratio", where);
    ++rowCount;

    auto key = corner + " " + row.key.cell + " " + row.key.net + " " + row.key.arcClass() + " " +
               otherLoadName(row.key.otherLoad) + " " + driverName(row.driver) + " " + row.sink;
    if (!seen.insert(key).second)
      throw std::runtime_error(where + ": a second row of " + key);

    auto found = std::find_if(corners.begin(), corners.end(), [&](const auto& c) { return c.corner == corner; });
    if (found == corners.end())
      found = corners.insert(corners.end(), CornerRows{corner, path, driver, otherLoad, {}});
    if (row.driver == driver && row.key.otherLoad == otherLoad)
      found->rows.push_back(row);
  }
  if (file.bad())
    throw std::runtime_error(path + ": read error after line " + std::to_string(lineNumber));
  if (rowCount == 0)
    throw std::runtime_error(path + ": a header and no rows");
  return corners;
}

std::vector<CornerRows> readRowsFiles(const std::vector<std::string>& paths, Driver driver, OtherLoad otherLoad) {
  std::vector<CornerRows> read;
  for (const auto& path : paths)
    for (auto& corner : readRowsFile(path, driver, otherLoad)) {
      for (const auto& earlier : read)
        if (earlier.corner == corner.corner)
          throw std::runtime_error(path + ": corner " + corner.corner + " was read from " + earlier.file +
                                   " already");
      read.push_back(std::move(corner));
    }

  // tt, ss, ff first; the sort is stable, so the rest keep their order
  auto rank = [](const CornerRows& corner) {
    static const std::vector<std::string> usual = {"tt", "ss", "ff"};
    return std::find(usual.begin(), usual.end(), corner.corner) - usual.begin();
  };
  std::stable_sort(read.begin(), read.end(),
                   [&](const CornerRows& a, const CornerRows& b) { return rank(a) < rank(b); });
  return read;
}

// Histograms
std::vector<std::string> cellsOf(const std::vector<CornerRows>& corners) {
  std::vector<std::string> cells;
  for (const auto& cell : proofCells())
    for (const auto& corner : corners)
      if (std::any_of(corner.rows.begin(), corner.rows.end(),
                      [&](const SinkRow& row) { return row.key.cell == cell; })) {
        cells.push_back(cell);
        break;
      }
  return cells;
}

CornerHistograms cornerHistograms(const CornerRows& corner, const std::vector<std::string>& cells) {
  const auto& classes = arcClasses();
  if (cells.empty())
    throw std::runtime_error(corner.file + ": corner " + corner.corner + " has no cell to histogram");
  CornerHistograms result{corner.corner, corner.driver, corner.otherLoad, {}};
  for (const auto& cell : cells)
    result.cells.push_back({cell, std::vector<ArcHistograms>(classes.size())});

  for (const auto& row : corner.rows) {
    auto cell = std::find_if(result.cells.begin(), result.cells.end(),
                             [&](const CellHistograms& each) { return each.cell == row.key.cell; });
    if (cell == result.cells.end())
      throw std::runtime_error(corner.file + ": corner " + corner.corner + " has a row of cell " + row.key.cell +
                               ", which is not among the cells configured");
    auto found = std::find_if(classes.begin(), classes.end(),
                              [&](const ArcClass& arc) { return arc.label() == row.key.arcClass(); });
    if (found == classes.end())
      throw std::runtime_error(corner.file + ": corner " + corner.corner + " has a row of arc class '" +
                               row.key.arcClass() + "', none of the six");
    auto& histograms = cell->arcs[found - classes.begin()];
    histograms.delay.add(signedErrorRatio(row.ubtauDelay, row.ngspiceDelay));
    histograms.slew.add(signedErrorRatio(row.ubtauSlew, row.ngspiceSlew));
  }

  for (const auto& cell : result.cells)
    for (size_t i = 0; i < classes.size(); ++i)
      if (cell.arcs[i].delay.total() == 0)
        throw std::runtime_error(corner.file + ": corner " + corner.corner + " has no " + driverName(corner.driver) +
                                 " driver, " + otherLoadName(corner.otherLoad) + " other load row of " + cell.cell +
                                 " " + classes[i].label());
  return result;
}

// Text
std::string renderHistograms(const std::vector<CornerHistograms>& corners) {
  const auto& classes = arcClasses();
  std::ostringstream text;
  bool first = true;

  for (const auto& corner : corners)
    for (bool delay : {true, false})
      for (const auto& cell : corner.cells) {
        auto figure = [&](const ArcHistograms& arc) -> const ErrorHistogram& { return delay ? arc.delay : arc.slew; };
        if (!first)
          text << "\n";
        first = false;

        text << "### " << corner.corner << " " << (delay ? "delay" : "slew") << ", " << cell.cell << ", "
             << driverName(corner.driver) << " driver, " << otherLoadName(corner.otherLoad) << " other load\n\n";
        text << "| signed ratio |";
        for (const auto& arc : classes)
          text << " " << arc.label() << " |";
        text << "\n| --- |";
        for (size_t i = 0; i < classes.size(); ++i)
          text << " ---: |";
        text << "\n";

        for (int bin = 0; bin < ErrorHistogram::binCount; ++bin) {
          text << "| " << ErrorHistogram::binLabel(bin) << " |";
          for (const auto& arc : cell.arcs)
            text << " " << figure(arc).count(bin) << " |";
          text << "\n";
        }
        text << "| rows |";
        for (const auto& arc : cell.arcs)
          text << " " << figure(arc).total() << " |";
        text << "\n| worst abs ratio |";
        for (const auto& arc : cell.arcs)
          text << " " << formatted("%.3f", figure(arc).worst()) << " |";
        text << "\n";
      }
  return text.str();
}

}  // namespace ubtau::ceffbench
