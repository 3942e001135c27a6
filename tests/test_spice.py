import pytest

from zelign import kit, spice


def test_cache_key_ignores_paths_and_comments(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    (first / "cell.spice").write_text("* written here\n.subckt x a b\nr1 a b 1k\n.ends\n")
    (second / "other.spice").write_text(".subckt x a b\nr1 a b 1k\n.ends\n")
    deck = "title\n.include {}\nx1 n1 0 x\n.end\n"
    assert spice.cache_key(deck.format(first / "cell.spice"), tmp_path) == \
        spice.cache_key(deck.format(second / "other.spice"), tmp_path)


def test_cache_key_follows_included_content(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt x a b\nr1 a b 1k\n.ends\n")
    deck = f"title\n.include {tmp_path / 'cell.spice'}\n.end\n"
    before = spice.cache_key(deck, tmp_path)
    (tmp_path / "cell.spice").write_text(".subckt x a b\nr1 a b 2k\n.ends\n")
    assert spice.cache_key(deck, tmp_path) != before


def test_missing_include_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.cache_key(f"title\n.include {tmp_path / 'none.spice'}\n", tmp_path)


def test_kit_header_matches_the_sign_off_form():
    text = kit.header(kit.corner("tt"), 1.8, 25)
    assert text.splitlines()[0] == "* tt"
    assert ".temp 25" in text and ".param vdd=1.8" in text
    assert all(line.startswith((".param", ".include", ".option", ".temp", "*")) for line in text.splitlines())


def test_failed_measure_raises(tmp_path):
    deck = """failed measure
v1 n 0 pwl(0 0 1n 1)
r1 n 0 1k
.control
tran 10p 1n
meas tran never when v(n)=5 cross=1
.endc
.end
"""
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "failed")


def test_values_reads_printed_figures(tmp_path):
    deck = """printed
v1 n 0 1
r1 n 0 1k
.control
op
let current = -i(v1)
print current
.endc
.end
"""
    found = spice.values(spice.run(deck, tmp_path, "printed"))
    assert spice.value(found, "current") == pytest.approx(1e-3)
    with pytest.raises(spice.SpiceError):
        spice.value(found, "voltage")


def test_fill_replaces_every_field(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* @NAME@\nalter @va[pulse] = [ 0 @VDD@ ]\n")
    assert spice.fill(template, {"NAME": "pair", "VDD": "1.8"}) == "* pair\nalter @va[pulse] = [ 0 1.8 ]\n"


def test_fill_fails_on_a_field_left_without_a_value(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* @NAME@\n.param vdd = @VDD@\n")
    with pytest.raises(spice.SpiceError, match="@VDD@"):
        spice.fill(template, {"NAME": "pair"})


# CACHE

def test_cache_returns_what_it_stored(tmp_path):
    cache = spice.Cache(tmp_path / "cache")
    assert cache.get("key") is None
    cache.put("key", {"status": "ok", "seconds": 12.5})
    assert cache.get("key") == {"status": "ok", "seconds": 12.5}


@pytest.mark.parametrize("content", [b'{"status": "o', b"", b"not json", b"[1, 2]", b"\"\xc3\x28\""])
def test_cache_entry_that_cannot_be_read_fails(tmp_path, content):
    (tmp_path / "key.json").write_bytes(content)
    with pytest.raises(spice.SpiceError, match="key.json"):
        spice.Cache(tmp_path).get("key")


def test_a_failure_counts_as_printed_only_where_the_log_holds_it(tmp_path):
    log = tmp_path / "run.log"
    assert not spice.printed(log)
    log.write_text("Note: Simulation executed from .control section\n")
    assert not spice.printed(log)
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    assert spice.printed(log)
