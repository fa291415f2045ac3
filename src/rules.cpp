#include "rules.h"

#include <fstream>
#include <sstream>

#include "error.h"
#include "text.h"

namespace anstick {

namespace {

RuleKind parse_kind(const std::string& word, const std::string& path, int line) {
    if (word == "width") return RuleKind::Width;
    if (word == "spacing") return RuleKind::Spacing;
    if (word == "enclosure") return RuleKind::Enclosure;
    if (word == "extension") return RuleKind::Extension;
    if (word == "overlap") return RuleKind::Overlap;
    if (word == "area") return RuleKind::Area;
    throw InputError(path, line, "kind", "unknown rule kind '" + word + "'");
}

long long parse_nm(const std::string& word, const std::string& path, int line, const std::string& field,
                   RuleKind kind) {
    long long value = 0;
    if (!parse_integer(word, value) || value < 0)
        throw InputError(path, line, field, "expected a whole number of nm, got '" + word + "'");
    if (kind != RuleKind::Area && value % kGridNm != 0)
        throw InputError(path, line, field, "value " + word + " is off the 5 nm grid");
    return value;
}

}  // namespace

RuleTable RuleTable::read(const std::string& path, bool relaxed) {
    std::ifstream in(path);
    if (!in) throw InputError(path, 0, "file", "cannot open rule table");
    RuleTable table;
    table.relaxed_ = relaxed;
    table.path_ = path;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        auto words = split_words(strip_comment(text));
        if (words.empty()) continue;
        if (words.size() != 6)
            throw InputError(path, line, words.size() < 6 ? "source" : "line",
                             "expected 6 fields (name kind layers default relaxed source), got " +
                                 std::to_string(words.size()));
        Rule rule;
        rule.name = words[0];
        rule.kind = parse_kind(words[1], path, line);
        rule.layers = split(words[2], ',');
        for (const auto& layer : rule.layers)
            if (layer.empty()) throw InputError(path, line, "layers", "empty layer name in '" + words[2] + "'");
        rule.default_nm = parse_nm(words[3], path, line, "default", rule.kind);
        rule.relaxed_nm = parse_nm(words[4], path, line, "relaxed", rule.kind);
        rule.source = words[5];
        if (rule.source != "klayout" && rule.source != "magic")
            throw InputError(path, line, "source", "expected klayout or magic, got '" + rule.source + "'");
        if (rule.kind == RuleKind::Spacing && rule.relaxed_nm < rule.default_nm)
            throw InputError(path, line, "relaxed", "relaxed spacing is below the default");
        rule.line = line;
        if (table.index_.count(rule.name))
            throw InputError(path, line, "name", "rule '" + rule.name + "' is given twice");
        table.index_[rule.name] = table.rules_.size();
        table.rules_.push_back(rule);
    }
    if (table.rules_.empty()) throw InputError(path, line, "file", "rule table holds no rules");
    return table;
}

const Rule& RuleTable::rule(const std::string& name) const {
    auto found = index_.find(name);
    if (found == index_.end())
        throw InputError(path_, 0, "name", "rule '" + name + "' is missing from the table");
    return rules_[found->second];
}

Coord RuleTable::get(const std::string& name) const {
    const Rule& r = rule(name);
    long long nm = relaxed_ ? r.relaxed_nm : r.default_nm;
    if (r.kind == RuleKind::Area) return (nm + kGridNm * kGridNm - 1) / (kGridNm * kGridNm);
    return nm / kGridNm;
}

}  // namespace anstick
