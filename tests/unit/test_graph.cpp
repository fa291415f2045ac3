#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <memory>
#include <set>

#include "error.h"
#include "graph.h"
#include "mag.h"
#include "model.h"
#include "solve.h"

using namespace anstick;

namespace {

std::string source(const std::string& relative) { return std::string(ANSTICK_SOURCE_DIR) + "/" + relative; }

struct Compacted {
    StickCell cell;
    RuleTable rules;
    Search search;
    Coord x(const Model& model, const std::string& name) const {
        for (const auto& o : model.objects())
            if (o.name == name) return search.x[o.x_node];
        return -1;
    }
};

Search compact(const std::string& file, Model** keep = nullptr) {
    static RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    StickCell cell = read_sticks(source(file));
    Model* model = new Model(cell, rules);
    Instance instance = build_instance(*model);
    Search search = branch_and_bound(instance, 1000);
    if (keep) *keep = model;
    else delete model;
    return search;
}

Coord x_of(const Model& model, const Search& search, const std::string& name) {
    for (const auto& o : model.objects())
        if (o.name == name) return search.x[o.x_node];
    return -1;
}

// the cell must not compact, and the message must name every piece of its cycle
void expect_infeasible(const std::string& file, const std::vector<std::string>& pieces) {
    try {
        compact(file);
        FAIL() << file << " was compacted";
    } catch (const InfeasibleError& error) {
        std::string text = error.what();
        for (const auto& piece : pieces) EXPECT_NE(text.find(piece), std::string::npos) << text;
    }
}

}  // namespace

TEST(Spacing, PadsEndExactlyAtTheRule) {
    Model* model = nullptr;
    Search search = compact("tests/cases/li_spacing.stk", &model);
    ASSERT_TRUE(search.proven);
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    Coord landing = model->floorplan().landing;
    EXPECT_EQ(x_of(*model, search, "B") - x_of(*model, search, "A") - landing, rules.get("m1.2"));
    delete model;
}

TEST(Spacing, OneGridStepUnderTheRuleIsInfeasible) {
    expect_infeasible("tests/cases/li_spacing_under.stk", {"m1.2", "sum 5 nm"});
}

TEST(Spacing, RuleTableSetsEveryLayerPair) {
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    EXPECT_EQ(spacing_rule(rules, Layer::Poly, Layer::NDiff).first, "poly.4");
    EXPECT_EQ(spacing_rule(rules, Layer::NTap, Layer::Poly).first, "poly.5");
    EXPECT_EQ(spacing_rule(rules, Layer::DiffLicon, Layer::NGate).first, "licon.11");
    EXPECT_EQ(spacing_rule(rules, Layer::PolyLicon, Layer::NDiff).first, "licon.14");
    EXPECT_EQ(spacing_rule(rules, Layer::NDiff, Layer::PolyLicon).first, "licon.14");
    // Magic's poly contact to p diffusion, wider than licon.14, in both orders and to a p tap
    EXPECT_EQ(spacing_rule(rules, Layer::PolyLicon, Layer::PDiff), std::make_pair(std::string("licon.9+psdm.5a"), Coord(47)));
    EXPECT_EQ(spacing_rule(rules, Layer::PDiff, Layer::PolyLicon).first, "licon.9+psdm.5a");
    EXPECT_EQ(spacing_rule(rules, Layer::PolyLicon, Layer::PTap).first, "licon.9+psdm.5a");
    EXPECT_EQ(spacing_rule(rules, Layer::Li, Layer::M1).first, "");
}

TEST(Sites, WidthOneGridUnitOverASiteRoundsUp) {
    EXPECT_EQ(round_up_to_sites(92, 92), 92);
    EXPECT_EQ(round_up_to_sites(93, 92), 184);
    EXPECT_EQ(round_up_to_sites(184, 92), 184);
    EXPECT_EQ(round_up_to_sites(185, 92), 276);
    EXPECT_EQ(round_up_to_sites(1, 92), 92);
}

TEST(Sites, CompactedPadTakesOneSite) {
    // the landing, 0.32 um, and half of m1.2 on each side make exactly one site
    Search search = compact("tests/cases/site_round.stk");
    EXPECT_EQ(search.optimum, 92);
    EXPECT_EQ(round_up_to_sites(search.optimum, 92), 92);
}

TEST(Spacing, ContactsJoinedOnAnotherLayerKeepTheirSpacing) {
    Model* model = nullptr;
    Search search = compact("tests/cases/poly_contacts.stk", &model);
    ASSERT_TRUE(search.proven);
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    // a pad along the band is the cut with li.5 on both ends
    Coord pad = rules.get("licon.3") + 2 * rules.get("li.5");
    Coord centres = x_of(*model, search, "p2") - x_of(*model, search, "p1");
    EXPECT_EQ(centres - pad, rules.get("li.3"));
    delete model;
}

namespace {

// every stick file of the cells and cases that the reader accepts
std::vector<std::string> stick_files() {
    std::vector<std::string> files;
    for (const char* folder : {"cells", "tests/cases"})
        for (const auto& entry : std::filesystem::recursive_directory_iterator(source(folder)))
            if (entry.path().extension() == ".stk") files.push_back(entry.path().string());
    std::sort(files.begin(), files.end());
    return files;
}

void expect_same_arcs(const std::vector<Arc>& fast, const std::vector<Arc>& fresh, const std::string& where) {
    ASSERT_EQ(fast.size(), fresh.size()) << where;
    for (size_t i = 0; i < fast.size(); ++i) {
        EXPECT_EQ(fast[i].from, fresh[i].from) << where << " arc " << i;
        EXPECT_EQ(fast[i].to, fresh[i].to) << where << " arc " << i;
        EXPECT_EQ(fast[i].weight, fresh[i].weight) << where << " arc " << i;
        EXPECT_EQ(fast[i].rule, fresh[i].rule) << where << " arc " << i;
    }
}

}  // namespace

TEST(HeldTest, IncrementalKeepsExactlyTheArcsOfAFreshBellmanFord) {
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    int compared = 0;
    for (const auto& file : stick_files()) {
        std::unique_ptr<Model> model;
        try {
            model = std::make_unique<Model>(read_sticks(file), rules);
        } catch (const InputError&) {
            continue;
        }
        Instance fast = build_instance(*model, HeldTest::Incremental);
        Instance fresh = build_instance(*model, HeldTest::BellmanFord);
        for (int axis = 0; axis < 2; ++axis) expect_same_arcs(fast.arcs[axis], fresh.arcs[axis], file);
        ASSERT_EQ(fast.duals.size(), fresh.duals.size()) << file;
        for (size_t i = 0; i < fast.duals.size(); ++i) EXPECT_EQ(fast.duals[i].name, fresh.duals[i].name) << file;
        EXPECT_EQ(fast.pairs_dropped, fresh.pairs_dropped) << file;
        ++compared;
    }
    EXPECT_GE(compared, 8);
}

TEST(HeldTest, FixedPinDoesNotHoldItsOwnPair) {
    // the pin's arcs to the source and back form a cycle of weight 0, which must not carry the pair to B
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    Model model(read_sticks(source("tests/cases/fixed_pin_pair.stk")), rules);
    for (HeldTest test : {HeldTest::Incremental, HeldTest::BellmanFord}) {
        Instance instance = build_instance(model, test);
        int a = -1, b = -1;
        for (size_t i = 0; i < instance.nodes[1].size(); ++i) {
            if (instance.nodes[1][i] == "y(A)") a = int(i);
            if (instance.nodes[1][i] == "y(B)") b = int(i);
        }
        bool kept = false;
        for (const auto& arc : instance.arcs[1]) kept = kept || (arc.from == a && arc.to == b && arc.rule == "li.3");
        EXPECT_TRUE(kept);
    }
}

TEST(WireOrder, PinDrawnAboveItsContactIsInfeasible) {
    expect_infeasible("tests/cases/wire_order_above.stk", {"li1 drawn order", "pin height", "NPC band"});
}

TEST(WireOrder, PinDrawnBelowItsContactStaysJoined) {
    Model* model = nullptr;
    Search search = compact("tests/cases/wire_order_below.stk", &model);
    ASSERT_TRUE(search.proven);
    Coord pin = 0, contact = 0;
    for (const auto& o : model->objects()) {
        if (o.name == "A") pin = search.y[o.y_node];
        if (o.name == "p1") contact = search.y[o.y_node];
    }
    EXPECT_LT(pin, contact);
    delete model;
}

TEST(Infeasible, EveryChoiceInfeasibleNamesACycle) {
    expect_infeasible("tests/cases/fingers4.stk",
                      {"no choice of corners is feasible", "positive cycle in G_", "  dual  "});
}

TEST(DualPairs, OneForEachRuleHoweverManySegmentsFaceTheObject) {
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    Model model(read_sticks(source("cells/ans_delay_1/ans_delay_1.stk")), rules);
    Instance instance = build_instance(model);
    std::set<std::string> names;
    for (const auto& pair : instance.duals) EXPECT_TRUE(names.insert(pair.name).second) << pair.name;
    EXPECT_TRUE(names.count("mx3 / li1 VPWR (line 147) li.3"));
}

namespace {

// the twin case compacted, then its pin moved to the given height before the writers see it
void expect_writers_refuse(bool onto_the_contact) {
    Model* model = nullptr;
    Search search = compact("tests/cases/wire_order_below.stk", &model);
    ASSERT_TRUE(search.proven);
    Placement placement;
    placement.x = search.x;
    placement.y = search.y;
    placement.width = round_up_to_sites(search.optimum, model->floorplan().site);
    EXPECT_NO_THROW(write_mag(*model, placement));
    EXPECT_NO_THROW(shapes_json(*model, placement));

    Coord contact = 0;
    for (const auto& o : model->objects())
        if (o.name == "p1") contact = search.y[o.y_node];
    for (const auto& o : model->objects())
        if (o.name == "A") placement.y[o.y_node] = onto_the_contact ? contact : contact + 200;
    EXPECT_THROW(write_mag(*model, placement), InternalError);
    EXPECT_THROW(shapes_json(*model, placement), InternalError);
    delete model;
}

}  // namespace

TEST(Writers, RefuseAnInvertedRectangle) {
    // the pin lifted over its contact turns the wire between them over
    expect_writers_refuse(false);
}

TEST(Writers, RefuseAnEmptyRectangle) {
    expect_writers_refuse(true);
}
