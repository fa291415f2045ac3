#include <gtest/gtest.h>

#include "error.h"
#include "graph.h"
#include "model.h"
#include "rules.h"
#include "solve.h"
#include "sticks.h"

using namespace anstick;

namespace {

std::string source(const std::string& relative) { return std::string(ANSTICK_SOURCE_DIR) + "/" + relative; }

Arc arc(int from, int to, Coord weight, const std::string& rule = "test", const std::string& kind = "simple") {
    return Arc{from, to, weight, rule, kind};
}

// two pairs whose y arcs cannot both hold in a row of height 50: one must take its x arc
Instance two_alternatives(Coord first_x, Coord second_x, bool swapped) {
    Instance instance;
    instance.nodes[0] = {"s", "t", "a", "b"};
    instance.nodes[1] = {"s", "t", "u"};
    instance.arcs[0] = {arc(0, 2, 0), arc(0, 3, 0), arc(2, 1, 0), arc(3, 1, 0)};
    instance.arcs[1] = {arc(0, 1, 50, "pitch"), arc(1, 0, -50, "pitch"), arc(0, 2, 0), arc(2, 1, 0)};
    DualPair first{{arc(2, 1, first_x, "first", "dual")}, {arc(0, 2, 30, "first", "dual")}, 0, 0, "first"};
    DualPair second{{arc(3, 1, second_x, "second", "dual")}, {arc(2, 1, 30, "second", "dual")}, 0, 0, "second"};
    instance.duals = swapped ? std::vector<DualPair>{second, first} : std::vector<DualPair>{first, second};
    return instance;
}

}  // namespace

TEST(LongestPath, RunsThroughAConnectivityCycle) {
    std::vector<Arc> arcs = {arc(0, 2, 0), arc(2, 3, 10, "attach", "connectivity"),
                             arc(3, 2, -10, "attach", "connectivity"), arc(3, 1, 5)};
    Paths paths = longest_paths(4, arcs, 0);
    ASSERT_TRUE(paths.feasible);
    EXPECT_EQ(paths.position[2], 0);
    EXPECT_EQ(paths.position[3], 10);
    EXPECT_EQ(paths.position[1], 15);
}

TEST(LongestPath, PositiveCycleIsCaughtWithItsArcs) {
    std::vector<Arc> arcs = {arc(0, 2, 0), arc(2, 3, 10, "li.3", "simple"), arc(3, 2, -5, "attach", "connectivity"),
                             arc(3, 1, 5)};
    Paths paths = longest_paths(4, arcs, 0);
    ASSERT_FALSE(paths.feasible);
    ASSERT_EQ(paths.cycle.size(), 2u);
    std::string text = describe_cycle({"s", "t", "a", "b"}, arcs, paths.cycle, "x");
    EXPECT_NE(text.find("a -> b  50 nm  simple  li.3"), std::string::npos) << text;
    EXPECT_NE(text.find("b -> a  -25 nm  connectivity  attach"), std::string::npos) << text;
    EXPECT_NE(text.find("sum 25 nm"), std::string::npos) << text;
}

TEST(LongestPath, InfeasibleCellStopsTheSearch) {
    Instance instance;
    instance.nodes[0] = {"s", "t", "a"};
    instance.nodes[1] = {"s", "t"};
    instance.arcs[0] = {arc(0, 2, 10), arc(2, 0, -5, "licon.11", "connectivity"), arc(2, 1, 0)};
    instance.arcs[1] = {arc(0, 1, 50), arc(1, 0, -50)};
    EXPECT_THROW(branch_and_bound(instance, 100), InfeasibleError);
}

TEST(BranchAndBound, PicksTheSmallerWidth) {
    Search search = branch_and_bound(two_alternatives(100, 60, false), 1000);
    ASSERT_TRUE(search.proven);
    EXPECT_EQ(search.optimum, 60);
    EXPECT_EQ(search.choice, (std::vector<int>{0, 1}));
}

TEST(BranchAndBound, PicksTheSmallerWidthInTheOtherOrder) {
    Search search = branch_and_bound(two_alternatives(100, 60, true), 1000);
    ASSERT_TRUE(search.proven);
    EXPECT_EQ(search.optimum, 60);
    EXPECT_EQ(search.choice, (std::vector<int>{1, 0}));
}

TEST(BranchAndBound, SmallerWidthWhenTheCostsAreSwapped) {
    Search search = branch_and_bound(two_alternatives(60, 100, false), 1000);
    ASSERT_TRUE(search.proven);
    EXPECT_EQ(search.optimum, 60);
    EXPECT_EQ(search.choice, (std::vector<int>{1, 0}));
}

TEST(BranchAndBound, StopAtTheNodeLimitIsNotProven) {
    Search search = branch_and_bound(two_alternatives(100, 60, false), 1);
    EXPECT_FALSE(search.proven);
}

TEST(IncrementalPaths, AgreesWithAFreshSolveAfterEachArc) {
    // a chain with a connectivity pair, then arcs added one at a time and taken back
    std::vector<Arc> base = {arc(0, 2, 0), arc(0, 3, 0), arc(0, 4, 0), arc(2, 1, 0), arc(3, 1, 0), arc(4, 1, 0),
                             arc(2, 3, 10, "attach", "connectivity"), arc(3, 2, -10, "attach", "connectivity")};
    Paths start = longest_paths(5, base, 0);
    ASSERT_TRUE(start.feasible);
    IncrementalPaths paths(5, base, start.position);
    std::vector<Arc> added = {arc(4, 2, 7), arc(3, 1, 30), arc(0, 4, 12), arc(0, 3, 15)};
    std::vector<Arc> all = base;
    for (const auto& extra : added) {
        ASSERT_TRUE(paths.add(extra));
        all.push_back(extra);
        Paths fresh = longest_paths(5, all, 0);
        ASSERT_TRUE(fresh.feasible);
        EXPECT_EQ(paths.position(), fresh.position);
    }
    // with 4 -> 2 (7) in place, 2 -> 4 (20) closes a positive cycle
    EXPECT_FALSE(paths.add(arc(2, 4, 20)));
    for (size_t i = added.size(); i > 0; --i) {
        paths.undo();
        all.pop_back();
        EXPECT_EQ(paths.position(), longest_paths(5, all, 0).position);
    }
}

TEST(Enumeration, AgreesWithBranchAndBoundInBothOrders) {
    for (bool swapped : {false, true}) {
        Enumeration all = enumerate(two_alternatives(100, 60, swapped));
        EXPECT_EQ(all.leaves, 4);
        EXPECT_EQ(all.feasible, 3);
        EXPECT_EQ(all.least, 60);
    }
}

TEST(Enumeration, TreeAgreesWithChoicesSolvedFromScratch) {
    for (bool swapped : {false, true}) {
        Instance instance = two_alternatives(100, 60, swapped);
        Enumeration tree = enumerate_tree(instance), all = enumerate(instance);
        EXPECT_EQ(tree.leaves, all.leaves);
        EXPECT_EQ(tree.feasible, all.feasible);
        EXPECT_EQ(tree.least, all.least);
    }
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    for (const char* stick : {"tests/cases/kit_inv_1.stk", "tests/cases/pad_stub.stk", "tests/cases/chain_2.stk",
                              "tests/cases/kit_inv_2.stk"}) {
        Model model(read_sticks(source(stick)), rules);
        Instance instance = build_instance(model);
        ASSERT_LE(instance.duals.size(), 20u) << stick;
        Enumeration tree = enumerate_tree(instance), all = enumerate(instance);
        EXPECT_EQ(tree.leaves, all.leaves) << stick;
        EXPECT_EQ(tree.feasible, all.feasible) << stick;
        EXPECT_EQ(tree.found, all.found) << stick;
        EXPECT_EQ(tree.least, all.least) << stick;
    }
}

TEST(Enumeration, TreeRefusesMoreThanItsPairs) {
    Instance instance = two_alternatives(100, 60, false);
    while (instance.duals.size() <= kTreeEnumerationPairs) instance.duals.push_back(instance.duals[0]);
    EXPECT_THROW(enumerate_tree(instance), InfeasibleError);
}

TEST(Enumeration, RefusesMoreThanTwentyPairs) {
    Instance instance = two_alternatives(100, 60, false);
    while (instance.duals.size() <= 20) instance.duals.push_back(instance.duals[0]);
    EXPECT_THROW(enumerate(instance), InfeasibleError);
}

TEST(BranchAndBound, RecordsTheInitialGuessAndNodes) {
    Search search = branch_and_bound(two_alternatives(100, 60, false), 1000);
    EXPECT_LE(search.nodes_to_optimum, search.nodes);
    EXPECT_EQ(search.initial_guess, -1);  // both pairs prefer y by slack, which does not fit the row
}
