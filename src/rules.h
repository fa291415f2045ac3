#pragma once

#include <map>
#include <string>
#include <vector>

namespace anstick {

using Coord = long long;  // 5 nm manufacturing grid units

constexpr Coord kGridNm = 5;

enum class RuleKind { Width, Spacing, Enclosure, Extension, Overlap, Area };

struct Rule {
    std::string name;
    RuleKind kind;
    std::vector<std::string> layers;
    long long default_nm;
    long long relaxed_nm;
    std::string source;
    int line;
};

class RuleTable {
public:
    static RuleTable read(const std::string& path, bool relaxed);

    // value in grid units; an area rule gives grid units squared
    Coord get(const std::string& name) const;
    const Rule& rule(const std::string& name) const;
    bool has(const std::string& name) const { return index_.count(name) != 0; }
    bool relaxed() const { return relaxed_; }
    const std::string& path() const { return path_; }
    const std::vector<Rule>& rules() const { return rules_; }

private:
    std::vector<Rule> rules_;
    std::map<std::string, size_t> index_;
    bool relaxed_ = false;
    std::string path_;
};

}  // namespace anstick
