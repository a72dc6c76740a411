#!/bin/sh
# Writes the planted patches of this folder again, against the project's
# files as they are (run from the repository root).  Each is a
# deliberate test bug (tests/explain.test, tests/corners.test); see its
# first lines.
set -e
here=tests/cases/explain
tmp=$(mktemp -d)

# write_patch OUT FILE EDITED HEADER...: writes OUT, the HEADER lines then the
# diff of otis/FILE (as it is) against EDITED; an edit that changes
# nothing is an error.
write_patch() {
    out=$1 file=$2 edited=$3
    shift 3
    mkdir -p "$tmp/a/otis" "$tmp/e/otis"
    cp "otis/$file" "$tmp/a/otis/$file"
    cp "$edited" "$tmp/e/otis/$file"
    if cmp -s "$tmp/a/otis/$file" "$tmp/e/otis/$file"; then
        echo "regenerate.sh: the edit of otis/$file for $out found nothing to change" >&2
        exit 1
    fi
    {
        printf '%s\n' "$@" ""
        (cd "$tmp" && diff -u --label "a/otis/$file" --label "b/otis/$file" "a/otis/$file" "e/otis/$file" || true)
    } > "$here/$out"
}

sed 's/^    set f \[common_fields \$card\]$/    set f [common_fields]/' otis/learn.tcl > "$tmp/learn.tcl"
write_patch s49_learn_no_copy.patch learn.tcl "$tmp/learn.tcl" \
    "DELIBERATE TEST BUG: for tests/explain.test (S4.9) only; never apply it to the project." \
    "learn renders the device decks of the card copies with the card as it is," \
    "so the tables of a mechanism switched off equal the card's and the" \
    "surrogate's share of each mechanism is 0."

sed 's/CARD \[expr {\$card eq "" ? \[dict get \$corner models\] : \$card}\] TEMP/CARD [dict get $corner models] TEMP/' otis/verify.tcl > "$tmp/verify.tcl"
write_patch s49_direct_no_copy.patch verify.tcl "$tmp/verify.tcl" \
    "DELIBERATE TEST BUG: for tests/explain.test (S4.9) only; never apply it to the project." \
    "The direct deck includes the corner's card even when a card copy is" \
    "given, so the direct share of each mechanism is 0."

# issue 30: card copies of the SS and FF cards made from the TT card;
# the second with card_copy's own check of the copy taken out too.
awk '{print} /^    set text \[Card_text \$card\]$/ && !done {print "    if {[regexp {^7nm_(SS|FF)\\.pm$} [file tail $card]]} {"; print "        set text [Card_text [file join [file dirname $card] 7nm_TT.pm]]"; print "    }"; done=1}' \
    otis/kit.tcl > "$tmp/kit_tt.tcl"
grep -v '^    copy_check \$card \$path \$mech$' "$tmp/kit_tt.tcl" > "$tmp/kit_tt_unchecked.tcl"
if cmp -s "$tmp/kit_tt.tcl" "$tmp/kit_tt_unchecked.tcl"; then
    echo "regenerate.sh: card_copy's check of its copy was not found" >&2
    exit 1
fi
write_patch s49_copy_from_tt.patch kit.tcl "$tmp/kit_tt.tcl" \
    "DELIBERATE TEST BUG: for tests/corners.test (S4.9, issue 30) only; never apply it to the project." \
    "card_copy makes the copy of the kit's 7nm_SS.pm or 7nm_FF.pm from the" \
    "kit's 7nm_TT.pm in the same folder; its own check of the copy against" \
    "the card stays."
write_patch s49_copy_from_tt_unchecked.patch kit.tcl "$tmp/kit_tt_unchecked.tcl" \
    "DELIBERATE TEST BUG: for tests/corners.test (S4.9, issue 30) only; never apply it to the project." \
    "card_copy makes the copy of the kit's 7nm_SS.pm or 7nm_FF.pm from the" \
    "kit's 7nm_TT.pm in the same folder, and its own check of the copy" \
    "against the card is taken out: only verify's S4.9 can see the copy."
rm -rf "$tmp"
