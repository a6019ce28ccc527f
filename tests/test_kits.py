#----------------------------------------------------------------------
# test_kits.py: kit table and layer property reading
#----------------------------------------------------------------------

import pytest
import yaml

import embrik.kits
from embrik.kits import KitError, load_kit, read_layer_properties


def test_sky130_layers_from_lyp():
    kit = load_kit("sky130")
    assert kit.layer("nwell") == (64, 20)
    assert kit.layer("diff") == (65, 20)
    assert kit.layer("tap") == (65, 44)
    assert kit.layer("poly") == (66, 20)
    assert kit.layer("licon") == (66, 44)
    assert kit.layer("li") == (67, 20)
    assert kit.layer("mcon") == (67, 44)
    assert kit.layer("met1") == (68, 20)
    assert kit.layer("via1") == (68, 44)
    assert kit.layer("met2") == (69, 20)
    assert kit.layer("nsdm") == (93, 44)
    assert kit.layer("psdm") == (94, 20)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("sky130")


#----------------------------------------------------------------------
# Garbled layer properties
#----------------------------------------------------------------------

GARBLED_LYP = "<layer-properties>\n <properties>\n  <source>65/20@1</source>\n"


def table_with_lyp(tmp_path, monkeypatch, lyp):
    # an absolute path in the table replaces the kit folder
    table = yaml.safe_load((embrik.kits.TABLES / "sky130.yaml").read_text())
    table["files"]["layer_properties"] = str(lyp)
    tables = tmp_path / "tables"
    tables.mkdir()
    (tables / "sky130.yaml").write_text(yaml.safe_dump(table))
    monkeypatch.setattr(embrik.kits, "TABLES", tables)


def test_lyp_without_names(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text(GARBLED_LYP)
    with pytest.raises(KitError, match="no layer names"):
        read_layer_properties(path)


def test_lyp_with_bad_bytes(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_bytes(b"<name>diff.drawing - 65/20</name>\n\xff\xfe\x80\n")
    with pytest.raises(KitError):
        read_layer_properties(path)


def test_kit_with_garbled_lyp(tmp_path, monkeypatch):
    lyp = tmp_path / "garbled.lyp"
    lyp.write_text(GARBLED_LYP)
    table_with_lyp(tmp_path, monkeypatch, lyp)
    with pytest.raises(KitError, match="no layer names"):
        load_kit("sky130")


def test_kit_with_layer_missing_from_lyp(tmp_path, monkeypatch):
    source = load_kit("sky130").root / "libs.tech/klayout/tech/sky130A.lyp"
    lyp = tmp_path / "partial.lyp"
    lyp.write_text(source.read_text().replace("met1.drawing - 68/20", "metal.drawing - 68/20"))
    table_with_lyp(tmp_path, monkeypatch, lyp)
    with pytest.raises(KitError, match="met1.drawing"):
        load_kit("sky130")


# model names from the Magic tech file
def test_models_come_from_the_tech_file():
    kit = load_kit("sky130")
    assert kit.devices["nfet_01v8"].model == "sky130_fd_pr__nfet_01v8"
    assert kit.devices["pfet_01v8"].model == "sky130_fd_pr__pfet_01v8"


def test_tech_file_without_the_device(tmp_path, monkeypatch):
    tech = tmp_path / "bare.tech"
    tech.write_text("tech\nend\n\nextract\n device msubcircuit sky130_fd_pr__pfet_01v8 pfet\nend\n")
    table = yaml.safe_load((embrik.kits.TABLES / "sky130.yaml").read_text())
    table["files"]["magic_tech"] = str(tech)
    (tmp_path / "sky130.yaml").write_text(yaml.safe_dump(table))
    monkeypatch.setattr(embrik.kits, "TABLES", tmp_path)
    with pytest.raises(KitError, match="cap_mim_m3_1 names 0 models"):
        load_kit("sky130")
