#include <cstdio>
#include <fstream>
#include <gtest/gtest.h>

#include "error.h"
#include "instance_io.h"
#include "rules.h"

using namespace anstick;

namespace {

std::string source(const std::string& relative) { return std::string(ANSTICK_SOURCE_DIR) + "/" + relative; }

std::string write_table(const std::string& name, const std::string& text) {
    std::string path = testing::TempDir() + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(Rules, DefaultAndRelaxedColumns) {
    RuleTable plain = RuleTable::read(source("rules/sky130.rules"), false);
    RuleTable relaxed = RuleTable::read(source("rules/sky130.rules"), true);
    EXPECT_EQ(plain.get("li.3"), 34);
    EXPECT_EQ(relaxed.get("li.3"), 41);
    EXPECT_EQ(plain.get("poly.7"), relaxed.get("poly.7"));
    EXPECT_EQ(plain.get("li.6"), 2244);
}

TEST(Rules, RelaxedSpacingIsTwentyPercentRoundedUp) {
    RuleTable plain = RuleTable::read(source("rules/sky130.rules"), false);
    for (const auto& rule : plain.rules()) {
        if (rule.kind != RuleKind::Spacing) {
            EXPECT_EQ(rule.relaxed_nm, rule.default_nm) << rule.name;
            continue;
        }
        long long widened = (rule.default_nm * 12 + 9) / 10;
        EXPECT_EQ(rule.relaxed_nm, (widened + 4) / 5 * 5) << rule.name;
    }
}

TEST(Rules, MissingTableFails) {
    std::string path = source("rules/nokit.rules");
    try {
        RuleTable::read(path, false);
        FAIL();
    } catch (const InputError& error) {
        EXPECT_EQ(error.file(), path);
        EXPECT_EQ(error.field(), "file");
    }
}

TEST(Rules, GarbledTableFails) {
    struct Case {
        std::string text;
        int line;
        std::string field;
    };
    std::vector<Case> cases = {
        {"li.3 spacing li,li 170 205\n", 1, "source"},
        {"li.3 spacing li,li 17x 205 klayout\n", 1, "default"},
        {"li.3 gap li,li 170 205 klayout\n", 1, "kind"},
        {"li.1 width li 170 170 klayout\nli.3 spacing li,li 172 205 klayout\n", 2, "default"},
        {"li.3 spacing li,li 170 150 klayout\n", 1, "relaxed"},
        {"li.3 spacing li,li 170 205 klayout\nli.3 spacing li,li 170 205 klayout\n", 2, "name"},
        {"li.3 spacing li,li 170 205 nokit\n", 1, "source"},
        {"# nothing\n", 1, "file"},
    };
    for (size_t i = 0; i < cases.size(); ++i) {
        std::string path = write_table("garbled_" + std::to_string(i) + ".rules", cases[i].text);
        try {
            RuleTable::read(path, false);
            ADD_FAILURE() << "case " << i << " passed";
        } catch (const InputError& error) {
            EXPECT_EQ(error.line(), cases[i].line) << "case " << i;
            EXPECT_EQ(error.field(), cases[i].field) << "case " << i;
        }
    }
}

TEST(Rules, MissingRuleIsNamed) {
    RuleTable plain = RuleTable::read(source("rules/sky130.rules"), false);
    EXPECT_THROW(plain.get("m9.1"), InputError);
}

TEST(Instances, StatedOptimumIsRead) {
    InstanceFile file = read_instance(source("tests/cases/tie.inst"));
    EXPECT_EQ(file.optimum, 40);
    EXPECT_EQ(file.instance.duals.size(), 2u);
}

TEST(Instances, GarbledInstanceFails) {
    struct Case {
        std::string text;
        int line;
        std::string field;
    };
    std::vector<Case> cases = {
        {"graph x s t\ngraph y s t\narc x s q 1\noptimum 1\n", 3, "to"},
        {"graph x s t\ngraph y s t\narc x s t one\noptimum 1\n", 3, "weight"},
        {"graph x s t\ngraph y s t\ndual p x s t 1 y s t\noptimum 1\n", 3, "dual"},
        {"graph x s t\ngraph y s t\n", 2, "optimum"},
        {"graph x s t\narc x s t 1\noptimum 1\n", 3, "graph"},
        {"graph z s t\n", 1, "axis"},
    };
    for (size_t i = 0; i < cases.size(); ++i) {
        std::string path = write_table("instance_" + std::to_string(i) + ".inst", cases[i].text);
        try {
            read_instance(path);
            ADD_FAILURE() << "case " << i << " passed";
        } catch (const InputError& error) {
            EXPECT_EQ(error.line(), cases[i].line) << "case " << i << ": " << error.what();
            EXPECT_EQ(error.field(), cases[i].field) << "case " << i << ": " << error.what();
        }
    }
    EXPECT_THROW(read_instance(source("tests/cases/nokit.inst")), InputError);
}
