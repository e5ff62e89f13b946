// Model parameter store

package veera_model_params;

    real    table_values [string];
    bit     loaded = 0;
    string  source = "";

    // read every "name value" line of the parameter file once
    function automatic void load();
        int    handle;
        string line;
        string name;
        real   value;
        string path;

        if (loaded) return;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "veera_model: no +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "veera_model: can't open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "veera_model: %s: unreadable line %s", path, line);
            table_values[name] = value;
        end
        $fclose(handle);
        source = path;
        loaded = 1;
    endfunction

    // look up one value, stopping on a name the file lacks
    function automatic real get(string name);
        load();
        if (!table_values.exists(name)) $fatal(1, "veera_model: %s has no %s", source, name);
        return table_values[name];
    endfunction

    // look up one entry of a table
    function automatic real entry(string name, int index);
        return get($sformatf("%s_%0d", name, index));
    endfunction

endpackage
