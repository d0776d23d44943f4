// The delay and slew tables of one arc and output edge, from our Liberty
#pragma once

#include <string>
#include <utility>

#include "liberty/header.h"
#include "liberty/liberty.h"
#include "liberty/table.h"

namespace ubtau::ceff {

enum class Edge { rise, fall };
Edge edgeFromName(const std::string& name);  // "rise" or "fall"

// RELATED-OUTPUT (CLK-Q) into its two pins; std::invalid_argument otherwise
std::pair<std::string, std::string> splitArc(const std::string& text);
std::string edgeName(Edge edge);

// Tables in SI: index1 the input slew (s), index2 the output load (F),
// values in s. The slew table holds Liberty slews, so the time between the
// slew thresholds is slew times the header's slewDerate.
struct DriverArc {
  std::string cell, relatedPin, outputPin, timingType;
  Edge edge = Edge::rise;
  liberty::Table delay;
  liberty::Table slew;
  liberty::Header header;

  double outputThreshold() const;  // share of the swing, on the output's edge
  double slewLower() const;        // share of the swing crossed first
  double slewUpper() const;        // share of the swing crossed last
};

// The one timing group of pin outputPin related to relatedPin that has a
// table for the edge (cell_rise and rise_transition, or the fall pair).
// A missing cell, pin, group or table, two such groups, or a template whose
// variables are not input_net_transition and total_output_net_capacitance
// is refused with the Liberty file named.
DriverArc findArc(const liberty::Group& library, const std::string& cell, const std::string& relatedPin,
                  const std::string& outputPin, Edge edge);

}  // namespace ubtau::ceff
