// Units and thresholds of a Liberty library header
#include <cctype>
#include <cmath>
#include <cstdlib>

#include "liberty/header.h"

namespace ubtau::liberty {

namespace {

std::string trimmed(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return std::string();
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string lowered(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Prefixes are case-sensitive: m is milli and M is mega
bool prefixScale(const std::string& prefix, double& scale) {
  static const std::pair<const char*, double> prefixes[] = {
      {"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3}, {"k", 1e3},   {"K", 1e3},   {"M", 1e6},  {"G", 1e9}};
  for (const auto& [name, value] : prefixes) {
    if (prefix == name) {
      scale = value;
      return true;
    }
  }
  return false;
}

}  // namespace

double parseUnit(const std::string& text, const std::string& baseUnit, const std::string& file, int line) {
  auto garbled = [&] { return LibertyError(file, line, "unit '" + text + "' is not a multiple of " + baseUnit); };

  std::string body = trimmed(text);
  if (body.size() >= 2 && body.front() == '(' && body.back() == ')') body = trimmed(body.substr(1, body.size() - 2));

  // multiplier, then prefix and base unit
  std::string multiplierText;
  std::string unitText;
  size_t comma = body.find(',');
  if (comma != std::string::npos) {
    multiplierText = trimmed(body.substr(0, comma));
    unitText = trimmed(body.substr(comma + 1));
  } else {
    size_t split = 0;
    while (split < body.size() && (std::isdigit(static_cast<unsigned char>(body[split])) || body[split] == '.')) ++split;
    multiplierText = body.substr(0, split);
    unitText = trimmed(body.substr(split));
  }

  char* stop = nullptr;
  double multiplier = std::strtod(multiplierText.c_str(), &stop);
  if (multiplierText.empty() || *stop != '\0' || !std::isfinite(multiplier) || multiplier <= 0) throw garbled();

  if (unitText.size() < baseUnit.size()) throw garbled();
  size_t prefixLength = unitText.size() - baseUnit.size();
  if (lowered(unitText.substr(prefixLength)) != lowered(baseUnit)) throw garbled();

  double scale = 0;
  if (!prefixScale(unitText.substr(0, prefixLength), scale)) throw garbled();
  return multiplier * scale;
}

Header readHeader(const Group& library) {
  Header header;
  header.libraryName = library.name();

  auto unit = [&](const std::string& attributeName, const std::string& baseUnit) {
    const Attribute* attr = library.attribute(attributeName);
    if (!attr)
      throw LibertyError(library.file, library.line, "library '" + library.name() + "' has no " + attributeName);
    std::string text;
    for (size_t i = 0; i < attr->values.size(); ++i) text += (i ? "," : "") + attr->values[i];
    return parseUnit(text, baseUnit, library.file, attr->line);
  };

  auto fraction = [&](const std::string& attributeName) {
    double percent = library.number(attributeName);
    if (percent < 0 || percent > 100)
      throw LibertyError(library.file, library.attribute(attributeName)->line,
                         attributeName + " " + formatNumber(percent) + " is not a percentage");
    return percent / 100;
  };

  // units
  header.units.time = unit("time_unit", "s");
  header.units.capacitance = unit("capacitive_load_unit", "F");
  header.units.voltage = unit("voltage_unit", "V");
  header.units.current = unit("current_unit", "A");
  header.units.leakagePower = unit("leakage_power_unit", "W");
  header.units.resistance = unit("pulling_resistance_unit", "ohm");

  // thresholds
  Thresholds& thresholds = header.thresholds;
  thresholds.inputRise = fraction("input_threshold_pct_rise");
  thresholds.inputFall = fraction("input_threshold_pct_fall");
  thresholds.outputRise = fraction("output_threshold_pct_rise");
  thresholds.outputFall = fraction("output_threshold_pct_fall");
  thresholds.slewLowerRise = fraction("slew_lower_threshold_pct_rise");
  thresholds.slewLowerFall = fraction("slew_lower_threshold_pct_fall");
  thresholds.slewUpperRise = fraction("slew_upper_threshold_pct_rise");
  thresholds.slewUpperFall = fraction("slew_upper_threshold_pct_fall");
  if (library.attribute("slew_derate_from_library")) {
    thresholds.slewDerate = library.number("slew_derate_from_library");
    if (thresholds.slewDerate <= 0)
      throw LibertyError(library.file, library.attribute("slew_derate_from_library")->line,
                         "slew_derate_from_library must be positive");
  }

  // nominal corner
  header.nominalVoltage = library.number("nom_voltage");
  header.nominalTemperature = library.number("nom_temperature");
  header.nominalProcess = library.number("nom_process");
  return header;
}

}  // namespace ubtau::liberty
