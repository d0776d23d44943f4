// The invariants of an RC tree's moments against its truth runs
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "invariants/truth_bench.h"
#include "moments/moments.h"
#include "rctree/rctree.h"

namespace ubtau::invariants {

// One margin for every comparison with ngspice, the reference's own accuracy:
// a share of the node's Elmore delay. The non-negativity and additivity
// checks compare moments only, so they allow double rounding alone.
struct Margins {
  double simulation = 0.005;   // of T_D; in gap units the same number
  double negative = 1e-12;     // of m1^2 and |m1|^3
  double additivity = 1e-9;    // of m1^2 and |m1|^3
};

// A failed check at one node; key() is the pending row's key
struct Miss {
  std::string caseName, node, check, values;
  std::string key() const { return "misses:" + caseName + "/" + node + "/" + check; }
};

// Checks, on every node below the driver:
//   lower-INPUT, upper-INPUT  max(T_D - sigma, 0) <= t50 <= T_D
//   mu2, mu3                  non-negative
//   additive                  central moments of the parent plus those of the
//                             parent-to-node transfer equal the node's
//   area-INPUT                area between input and output equals T_D
//   gap-rise-INPUT            (T_D - t50) / T_D no larger than at the
//                             previous, faster input
//   gap-path-INPUT            no larger than at the parent (below the root)
std::vector<Miss> checkInvariants(const std::string& caseName, const rctree::RcTree& tree,
                                  const moments::Moments& moments, const TruthResult& truth,
                                  const Margins& margins = {});

// The moments-only checks, for a tree with no truth run
std::vector<Miss> checkMoments(const std::string& caseName, const rctree::RcTree& tree,
                               const moments::Moments& moments, const Margins& margins = {});

// The case, node and check of a row key; a key without "misses:" and two
// slashes is refused
Miss missFromKey(const std::string& key);

// The misses: rows of a pending list, key to reason. A pattern row (with a
// *), a row listed twice or a row with no values is refused.
std::map<std::string, std::string> listedMisses(const std::string& pendingPath);

// Compares the misses of one case with the rows listed for it. Only rows whose
// check the caller owns take part, so that each test keeps its own rows exact.
struct ListComparison {
  std::vector<Miss> unlisted;          // missed, not on the list
  std::vector<std::string> passing;    // listed, but passed
  bool exact() const { return unlisted.empty() && passing.empty(); }
  std::string describe() const;
};
using CheckOwner = std::function<bool(const std::string& check)>;
ListComparison compareWithList(const std::string& caseName, const std::vector<Miss>& misses,
                               const std::map<std::string, std::string>& listed, const CheckOwner& owns);

// The checks that checkInvariants and checkMoments make
bool isInvariantCheck(const std::string& check);

}  // namespace ubtau::invariants
