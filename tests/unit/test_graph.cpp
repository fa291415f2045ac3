#include <gtest/gtest.h>

#include "error.h"
#include "graph.h"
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

}  // namespace

TEST(Spacing, PadsEndExactlyAtTheRule) {
    Model* model = nullptr;
    Search search = compact("tests/cases/li_spacing.stk", &model);
    ASSERT_TRUE(search.proven);
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    Coord pad = rules.get("li.1");
    EXPECT_EQ(x_of(*model, search, "B") - x_of(*model, search, "A") - pad, rules.get("li.3"));
    delete model;
}

TEST(Spacing, OneGridStepUnderTheRuleIsInfeasible) {
    try {
        compact("tests/cases/li_spacing_under.stk");
        FAIL() << "a spacing under li.3 was accepted";
    } catch (const InfeasibleError& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("li.3"), std::string::npos) << text;
        EXPECT_NE(text.find("sum 5 nm"), std::string::npos) << text;
    }
}

TEST(Spacing, RuleTableSetsEveryLayerPair) {
    RuleTable rules = RuleTable::read(source("rules/sky130.rules"), false);
    EXPECT_EQ(spacing_rule(rules, Layer::Poly, Layer::NDiff).first, "poly.4");
    EXPECT_EQ(spacing_rule(rules, Layer::NTap, Layer::Poly).first, "poly.5");
    EXPECT_EQ(spacing_rule(rules, Layer::DiffLicon, Layer::NGate).first, "licon.11");
    EXPECT_EQ(spacing_rule(rules, Layer::PolyLicon, Layer::PDiff).first, "licon.14");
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
    Search search = compact("tests/cases/site_round.stk");
    EXPECT_EQ(search.optimum, 68);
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
