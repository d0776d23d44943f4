// Liberty writer
#include <cstdio>
#include <ostream>
#include <sstream>

#include "liberty/liberty.h"

namespace ubtau::liberty {

namespace {

bool needsQuotes(const std::string& value) {
  if (value.empty() || value.front() == ' ' || value.back() == ' ') return true;
  return value.find_first_of(",()\"{};\n") != std::string::npos || value.find("//") != std::string::npos ||
         value.find("/*") != std::string::npos;
}

std::string quote(const std::string& value) { return '"' + value + '"'; }

void writeList(std::ostream& out, const std::vector<std::string>& values, bool quoted) {
  for (size_t i = 0; i < values.size(); ++i) {
    if (i) out << ", ";
    out << (quoted ? quote(values[i]) : values[i]);
  }
}

// Other readers end a bare list entry at white space, so such entries are quoted
bool anyNeedsQuotes(const std::vector<std::string>& values) {
  for (const std::string& value : values)
    if (needsQuotes(value) || value.find_first_of(" \t") != std::string::npos) return true;
  return false;
}

void writeAttribute(std::ostream& out, const Attribute& attr, const std::string& pad) {
  if (!attr.complex) {
    const std::string value = attr.values.empty() ? std::string() : attr.values.front();
    out << pad << attr.name << " : " << (attr.quoted || needsQuotes(value) ? quote(value) : value) << ";\n";
    return;
  }

  bool quoted = attr.quoted || anyNeedsQuotes(attr.values);

  // table rows, one per line
  if (attr.name == "values" && quoted && !attr.values.empty()) {
    out << pad << "values ( \\\n";
    for (size_t i = 0; i < attr.values.size(); ++i)
      out << pad << "  " << quote(attr.values[i]) << (i + 1 < attr.values.size() ? ", \\\n" : " \\\n");
    out << pad << ");\n";
    return;
  }

  out << pad << attr.name << " (";
  writeList(out, attr.values, quoted);
  out << ");\n";
}

}  // namespace

void writeLiberty(std::ostream& out, const Group& group, int indent) {
  const std::string pad(2 * static_cast<size_t>(indent), ' ');

  out << pad << group.type << " (";
  writeList(out, group.names, anyNeedsQuotes(group.names));
  out << ") {\n";

  for (const Attribute& attr : group.attributes) writeAttribute(out, attr, pad + "  ");
  for (const Group& child : group.groups) writeLiberty(out, child, indent + 1);

  out << pad << "}\n";
}

std::string toLibertyText(const Group& group) {
  std::ostringstream out;
  writeLiberty(out, group);
  return out.str();
}

std::string formatNumber(double value) {
  if (value == 0) return "0";
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

}  // namespace ubtau::liberty
