import pytest

from sieve_sizer import fingerprint
from sieve_sizer.spec import SpecError, load_spec


def edit(tree, name, old, new):
    path = tree / "tests" / "cases" / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))


def test_fingerprint_names_each_input_once(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    entries = fingerprint.fingerprint(spec)
    labels = [label for label, _digest in entries]
    assert len(labels) == len(set(labels))
    for label in ("stages run", "[block] of tests/cases/spec_tiny.toml", "[[variable]] r1_ohm of tests/cases/spec_tiny.toml",
                  "[margins] of tests/cases/spec_tiny.toml", "[[corner]] slow_hot of tests/cases/spec_tiny.limits.toml",
                  "template tests/cases/spec_tiny.spice.j2", "bench deck tests/cases/run_tiny_ac.sp",
                  "library models/spiral.lib", "kit models", "sizer code sieve_sizer/spiral.py"):
        assert label in labels
    assert fingerprint.fingerprint(spec) == entries


def test_fingerprint_ignores_comments_of_the_specification(tree):
    before = fingerprint.fingerprint(load_spec(tree / "tests" / "cases" / "spec_tiny.toml"))
    edit(tree, "spec_tiny.toml", "[[variable]]", "# a comment\n[[variable]]")
    after = fingerprint.fingerprint(load_spec(tree / "tests" / "cases" / "spec_tiny.toml"))
    assert fingerprint.difference(before, after) is None


def test_fingerprint_of_fewer_stages_differs(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    assert fingerprint.difference(fingerprint.fingerprint(spec), fingerprint.fingerprint(spec, "bias")) == "stages run"


def test_fingerprint_follows_an_included_template(tree):
    edit(tree, "spec_tiny.spice.j2", ".ends tiny", "{% include 'spec_tiny_part.j2' %}\n.ends tiny")
    part = tree / "tests" / "cases" / "spec_tiny_part.j2"
    part.write_text("* nothing\n")
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    before = fingerprint.fingerprint(spec)
    part.write_text("* something\n")
    assert fingerprint.difference(before, fingerprint.fingerprint(spec)) == "template tests/cases/spec_tiny_part.j2"


@pytest.mark.parametrize("stored, current, expected", [
    ([["a", "1"], ["b", "2"]], [["a", "1"], ["b", "2"]], None),
    ([["a", "1"], ["b", "2"]], [["a", "1"], ["b", "3"]], "b"),
    ([["a", "1"], ["b", "2"]], [["a", "9"], ["b", "3"]], "a"),
    ([["a", "1"]], [["a", "1"], ["b", "2"]], "b (new)"),
    ([["a", "1"], ["b", "2"]], [["a", "1"]], "b (gone)"),
    ([], [["a", "1"]], "a (new)"),
])
def test_difference_names_the_first_input_that_differs(stored, current, expected):
    assert fingerprint.difference(stored, current) == expected


def test_fingerprint_refuses_a_missing_deck(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    (tree / "tests" / "cases" / "run_tiny_ac.sp").unlink()
    with pytest.raises(SpecError, match="cannot be read"):
        fingerprint.fingerprint(spec)
