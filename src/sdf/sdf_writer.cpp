#include "sdf/sdf_writer.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <sstream>

namespace ubtau::sdf {

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

void checkName(const std::string& name, const std::string& what) {
  if (name.empty())
    throw SdfError(what + " is empty");
  for (char c : name)
    if (std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')' || c == '"')
      throw SdfError(what + " '" + name + "' holds white space, a parenthesis or a quote");
}

// One delay in the file's unit, "()" when the edge has none
std::string value(const std::optional<double>& seconds, double timescale, const std::string& what,
                  const std::string& belowZero) {
  if (!seconds)
    return "()";
  if (!std::isfinite(*seconds))
    throw SdfError(what + " is not a finite number");
  if (*seconds < 0)
    throw SdfError(what + " is " + number(*seconds) + " s, below zero" + belowZero);
  char text[48];
  std::snprintf(text, sizeof text, "(%.*f)", decimals, *seconds / timescale + 0.0);
  return text;
}

std::string values(const RiseFall& delay, double timescale, const std::string& what,
                   const std::string& belowZero = "") {
  return value(delay.rise, timescale, what + ": the rise delay", belowZero) + " " +
         value(delay.fall, timescale, what + ": the fall delay", belowZero);
}

std::string portSpec(const IoPath& path) {
  switch (path.inputEdge) {
    case PortEdge::posedge:
      return "(posedge " + path.input + ")";
    case PortEdge::negedge:
      return "(negedge " + path.input + ")";
    case PortEdge::none:
      break;
  }
  return path.input;
}

bool escapedAt(const std::string& name, size_t position) {
  size_t backslashes = 0;
  while (position > backslashes && name[position - backslashes - 1] == '\\')
    ++backslashes;
  return backslashes % 2 == 1;
}

size_t lastDelimiter(const std::string& name, char delimiter) {
  for (size_t i = name.size(); i-- > 0;)
    if (name[i] == delimiter && !escapedAt(name, i))
      return i;
  return std::string::npos;
}

std::string withDivider(std::string path, char divider, char sdfDivider) {
  for (size_t i = 0; i < path.size(); ++i)
    if (path[i] == divider && !escapedAt(path, i))
      path[i] = sdfDivider;
  return path;
}

}  // namespace

std::string timescaleText(double seconds) {
  static const std::pair<const char*, double> units[] = {{"s", 1},     {"ms", 1e-3},  {"us", 1e-6},
                                                         {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
  if (std::isfinite(seconds) && seconds > 0)
    for (const auto& [unit, scale] : units)
      for (int multiplier : {1, 10, 100})
        if (std::fabs(seconds - multiplier * scale) <= 1e-9 * seconds)
          return std::to_string(multiplier) + unit;
  throw SdfError("a timescale of " + number(seconds) + " s is not 1, 10 or 100 of s, ms, us, ns, ps or fs");
}

std::string sdfText(const DelayFile& file) {
  checkName(file.design, "the design name");
  checkName(file.program, "the program name");
  checkName(file.version, "the version");
  if (file.divider != '/' && file.divider != '.')
    throw SdfError(std::string("the divider '") + file.divider + "' is neither / nor .");
  std::string timescale = timescaleText(file.timescale);
  if (file.cells.empty())
    throw SdfError("the delay file of " + file.design + " has no cell");

  std::ostringstream text;
  for (const auto& line : file.comments) {
    if (line.find('\n') != std::string::npos)
      throw SdfError("a comment line holds a line break");
    text << "// " << line << "\n";
  }
  text << "(DELAYFILE\n";
  text << "  (SDFVERSION \"3.0\")\n";
  text << "  (DESIGN \"" << file.design << "\")\n";
  text << "  (PROGRAM \"" << file.program << "\")\n";
  text << "  (VERSION \"" << file.version << "\")\n";
  text << "  (DIVIDER " << file.divider << ")\n";
  text << "  (TIMESCALE " << timescale << ")\n";

  for (const auto& cell : file.cells) {
    checkName(cell.cellType, "a cell type");
    std::string where = cell.instance.empty() ? "the design cell" : "instance " + cell.instance;
    if (!cell.instance.empty())
      checkName(cell.instance, "an instance");
    if (cell.ioPaths.empty() && cell.interconnects.empty())
      throw SdfError(where + " has no delay");

    text << "  (CELL\n";
    text << "    (CELLTYPE \"" << cell.cellType << "\")\n";
    text << "    (INSTANCE" << (cell.instance.empty() ? "" : " " + cell.instance) << ")\n";
    text << "    (DELAY\n";
    text << "      (ABSOLUTE\n";
    for (const auto& path : cell.ioPaths) {
      checkName(path.input, "an IOPATH input");
      checkName(path.output, "an IOPATH output");
      std::string name = "IOPATH " + portSpec(path) + " " + path.output + " of " + where;
      text << "        (IOPATH " << portSpec(path) << " " << path.output << " "
           << values(path.delay, file.timescale, name) << ")\n";
    }
    for (const auto& wire : cell.interconnects) {
      checkName(wire.source, "an INTERCONNECT source");
      checkName(wire.load, "an INTERCONNECT load");
      std::string name = "INTERCONNECT " + wire.source + " " + wire.load;
      text << "        (INTERCONNECT " << wire.source << " " << wire.load << " "
           << values(wire.delay, file.timescale, name,
                     ", so " + wire.load + " crosses its threshold before " + wire.source)
           << ")\n";
    }
    text << "      )\n";
    text << "    )\n";
    text << "  )\n";
  }
  text << ")\n";
  return text.str();
}

void writeSdf(std::ostream& out, const DelayFile& file) { out << sdfText(file); }

std::string sdfPath(const std::string& spefName, char delimiter, char divider, char sdfDivider) {
  size_t split = lastDelimiter(spefName, delimiter);
  if (split == std::string::npos)
    return spefName;
  return withDivider(spefName.substr(0, split), divider, sdfDivider) + sdfDivider + spefName.substr(split + 1);
}

std::string sdfInstance(const std::string& spefName, char delimiter, char divider, char sdfDivider) {
  size_t split = lastDelimiter(spefName, delimiter);
  if (split == std::string::npos || split == 0)
    throw SdfError("'" + spefName + "' is not an instance pin");
  return withDivider(spefName.substr(0, split), divider, sdfDivider);
}

PortEdge relatedEdge(const std::string& timingType, const std::string& timingSense, bool outputRises) {
  if (timingType == "rising_edge")
    return PortEdge::posedge;
  if (timingType == "falling_edge")
    return PortEdge::negedge;
  if (timingType == "clear" || timingType == "preset") {
    if (timingSense == "positive_unate")
      return outputRises ? PortEdge::posedge : PortEdge::negedge;
    if (timingSense == "negative_unate")
      return outputRises ? PortEdge::negedge : PortEdge::posedge;
    throw SdfError("a " + timingType + " arc with timing_sense '" + timingSense +
                   "' has no one edge of its related pin");
  }
  throw SdfError("no IOPATH edge for timing_type " + timingType);
}

}  // namespace ubtau::sdf
