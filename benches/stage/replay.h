// Replay of stored internal waveforms through the output stage's own devices
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

namespace ubtau::stagebench {

// One grid point of one arc in one held side state: the cell's own delay and
// slew from its run, and the two devices' into the point's load under the raw
// and the rebuilt gate
struct ReplayRow {
  std::string arc;  // CLK-Q rise
  size_t slewIndex = 0, loadIndex = 0;
  std::string sideState;
  double cellDelay = 0, cellSlew = 0;
  double rawDelay = 0, rawSlew = 0;
  double rebuiltDelay = 0, rebuiltSlew = 0;

  double delayError() const;  // rebuilt against raw
  double slewError() const;
  bool holds(double limit) const { return delayError() <= limit && slewError() <= limit; }
};

// |value - reference| / reference; a reference that is not a positive finite
// number, or a value that is not finite, is refused
double relativeError(double value, double reference);

// The greatest delay or slew error over the rows; ties keep the first row
// and delay before slew. No rows is an error.
struct WorstReplay {
  double error = 0;
  size_t row = 0;
  std::string figure;  // delay or slew
};
WorstReplay worstReplay(const std::vector<ReplayRow>& rows);

// A row past its limit must stand in the pending list as
// misses:CELL/ARC:EDGE:I:J/stage-KIND-FIGURE-CORNER, where KIND is "point" for
// a grid point and "between" for the middle of a grid cell
// (misses:sg13g2_dfrbp_1/RESET_B-Q_N:rise:0:0/stage-between-slew-tt); a listed
// row of the corner that holds is stale.
std::string betweenKey(const std::string& cell, const std::string& corner, const ReplayRow& row,
                       const std::string& figure, const std::string& kind = "between");
// The listed keys of one cell, corner and kind; an unreadable list is an error
std::set<std::string> listedBetween(const std::string& pendingPath, const std::string& cell,
                                    const std::string& corner, const std::string& kind = "between");
// Every misses: key of a pending list; an unreadable list is an error
std::vector<std::string> missKeys(const std::string& pendingPath);

// Each run key, with whether it is past its limit, against the listed keys.
// A key run several times (the held states of one arc share it) is past when
// any of its runs is. A listed key that is within its limit or was not run is
// stale.
struct MissVerdict {
  std::vector<std::string> unlisted;  // past the limit and not listed
  std::vector<std::string> listed;    // past the limit and listed
  std::vector<std::string> stale;     // listed but within the limit or not run
  bool holds() const { return unlisted.empty() && stale.empty(); }
};
MissVerdict judgeMisses(const std::vector<std::pair<std::string, bool>>& runKeys, const std::set<std::string>& listed);

using BetweenVerdict = MissVerdict;
BetweenVerdict judgeBetween(const std::vector<ReplayRow>& rows, double limit, const std::set<std::string>& listed,
                            const std::string& cell, const std::string& corner,
                            const std::string& kind = "between");

// The points of a PWL source, one "+ time voltage" line each (no newline after
// the last), with `shift`
// added to every time. A time that is not finite, below zero after the
// shift, or not after the one before it is refused.
std::string pwlLines(const std::vector<std::pair<double, double>>& points, double shift);

}  // namespace ubtau::stagebench
