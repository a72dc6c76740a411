#!/bin/sh
# Writes the two planted patches of this folder again, against the
# project's files as they are (run from the repository root).  Each is
# a deliberate test bug for tests/explain.test; see its first lines.
set -e
here=tests/cases/explain
tmp=$(mktemp -d)
mkdir -p "$tmp/a/otis" "$tmp/b/otis"
cp otis/learn.tcl "$tmp/a/otis/learn.tcl"
sed 's/^    set f \[common_fields \$card\]$/    set f [common_fields]/' otis/learn.tcl > "$tmp/b/otis/learn.tcl"
cp otis/verify.tcl "$tmp/a/otis/verify.tcl"
sed 's/CARD \[expr {\$card eq "" ? \[dict get \$corner models\] : \$card}\] TEMP/CARD [dict get $corner models] TEMP/' otis/verify.tcl > "$tmp/b/otis/verify.tcl"
for f in learn verify; do
    if cmp -s "$tmp/a/otis/$f.tcl" "$tmp/b/otis/$f.tcl"; then
        echo "regenerate.sh: the edit of otis/$f.tcl found nothing to change" >&2
        exit 1
    fi
done
{
    printf '%s\n' "DELIBERATE TEST BUG: for tests/explain.test (S4.9) only; never apply it to the project." \
        "learn renders the device decks of the card copies with the card as it is," \
        "so the tables of a mechanism switched off equal the card's and the" \
        "surrogate's share of each mechanism is 0." ""
    (cd "$tmp" && diff -u --label a/otis/learn.tcl --label b/otis/learn.tcl a/otis/learn.tcl b/otis/learn.tcl || true)
} > $here/s49_learn_no_copy.patch
{
    printf '%s\n' "DELIBERATE TEST BUG: for tests/explain.test (S4.9) only; never apply it to the project." \
        "The direct deck includes the corner's card even when a card copy is" \
        "given, so the direct share of each mechanism is 0." ""
    (cd "$tmp" && diff -u --label a/otis/verify.tcl --label b/otis/verify.tcl a/otis/verify.tcl b/otis/verify.tcl || true)
} > $here/s49_direct_no_copy.patch
# issue 30: card copies of the SS and FF cards made from the TT card;
# the second with card_copy's own check of the copy taken out too.
mkdir -p "$tmp/c/otis" "$tmp/d/otis"
awk '{print} /^    set text \[Card_text \$card\]$/ && !done {print "    if {[regexp {^7nm_(SS|FF)\\.pm$} [file tail $card]]} {"; print "        set text [Card_text [file join [file dirname $card] 7nm_TT.pm]]"; print "    }"; done=1}' \
    otis/kit.tcl > "$tmp/c/otis/kit.tcl"
grep -v '^    copy_check \$card \$path \$mech$' "$tmp/c/otis/kit.tcl" > "$tmp/d/otis/kit.tcl"
cp otis/kit.tcl "$tmp/a/otis/kit.tcl"
for f in c d; do
    if cmp -s "$tmp/a/otis/kit.tcl" "$tmp/$f/otis/kit.tcl"; then
        echo "regenerate.sh: the edit of otis/kit.tcl ($f) found nothing to change" >&2
        exit 1
    fi
done
if cmp -s "$tmp/c/otis/kit.tcl" "$tmp/d/otis/kit.tcl"; then
    echo "regenerate.sh: card_copy's check of its copy was not found" >&2
    exit 1
fi
{
    printf '%s\n' "DELIBERATE TEST BUG: for tests/corners.test (S4.9, issue 30) only; never apply it to the project." \
        "card_copy makes the copy of the kit's 7nm_SS.pm or 7nm_FF.pm from the" \
        "kit's 7nm_TT.pm in the same folder; its own check of the copy against" \
        "the card stays." ""
    (cd "$tmp" && diff -u --label a/otis/kit.tcl --label b/otis/kit.tcl a/otis/kit.tcl c/otis/kit.tcl || true)
} > $here/s49_copy_from_tt.patch
{
    printf '%s\n' "DELIBERATE TEST BUG: for tests/corners.test (S4.9, issue 30) only; never apply it to the project." \
        "card_copy makes the copy of the kit's 7nm_SS.pm or 7nm_FF.pm from the" \
        "kit's 7nm_TT.pm in the same folder, and its own check of the copy" \
        "against the card is taken out: only verify's S4.9 can see the copy." ""
    (cd "$tmp" && diff -u --label a/otis/kit.tcl --label b/otis/kit.tcl a/otis/kit.tcl d/otis/kit.tcl || true)
} > $here/s49_copy_from_tt_unchecked.patch
rm -rf "$tmp"
